# Oscillator: start-up margin at the slow corner

The first core (PMOS 120 um, NMOS 60 um lvt, both 0.15 um long) gave a small-signal loop gain of 2.5 at code 63 at ss, against the 3 required. The coil's series resistance is fixed, so its parallel loss is largest at the lowest frequency, and it accounts for about 3.8 of the 4.8 mS that the tank presents there. We widened both pairs by a third (PMOS 160 um, NMOS 80 um), which gives 3.3 at code 63 at ss with vctrl at the upper window edge (1.31 V), and 6.4 mA at tt.

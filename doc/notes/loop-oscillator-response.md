# Transistor run: the oscillator's own drift hides its response to the pump

The ten-cycle transistor run now judges the oscillator's own response (S5). The pump's measured
current is run through the filter's state equations (the elements measured at the corner, with the
varactors' load on C3), and the resulting vctrl, times the slope of the preset code at the lock
voltage, predicts the tank's frequency in every divided cycle. The tank's measured frequency (its
rising edges in each divided cycle) must change from the first cycle to the last with the same sign
as the prediction and by half to twice as much, or `locked` reads 0.

At tt this judgement fails on the top as drawn and passes with vctrl open at the varactors:

| Run at tt | Start error | Pump charge | Predicted change | Measured change | Ratio |
|---|---|---|---|---|---|
| Top as drawn | 299 ps | -369 fC | +2.95 MHz | -0.51 MHz | -0.17 |
| vctrl open at the varactors (fault) | 299 ps | +132 fC | -1.41 MHz | -0.91 MHz | 0.65 |
| Top as drawn, first run | -34 ps | +41 fC | -0.31 MHz | -2.14 MHz | 7.0 |
| Fault, first run | -31 ps | +517 fC | -4.40 MHz | -0.92 MHz | 0.21 |

The first runs started at -34 ps by mistake (see the note on the second divided edge), so the pump
was nearly idle in the drawn top. The tank still fell by 2.14 MHz over the ten cycles, by 0.48 MHz
in the first divided cycle and 0.09 MHz in the last. vctrl started 8 mV under its lock voltage
(31 mV just after the tank's start pulled it through the varactors) and climbed back by 8.5 mV,
which accounts for about 1.1 MHz at -130 MHz/V. The rest, about 1 MHz, is inside the oscillator.
The gate buses and the park node start from the calibration run's state, taken at code 32 with
vctrl at the window centre, while this run sits at code 30 with vctrl near 1.10 V, and their bias
resistors take some 50 ns to settle. The fault's oscillator drifts the same way while its frequency
sits 26 MHz high, so its ratio lands inside the window by chance.

The drift is the same in both runs of a pair, because they are the same circuit with the same inputs
until the first measured reference edge. The difference between the two runs of a pair therefore
leaves only the pump's part: the drawn top moved 1.63 MHz against 3.26 MHz predicted (0.50), and the
fault 0.004 MHz against 2.99 MHz (0.002). The oscillator does follow the pump and the fault does
remove it, but the drawn top follows at half the prediction. The slope at the lock voltage comes
from the quadratic fit, which is extrapolated 53 mV beyond its highest point there.

A fit of the drift on the run's own idle part (2 ns to the second divided edge) missed the later
cycles by up to 0.95 MHz, so the drift cannot be taken out afterwards either. It must be removed at
the start: vctrl precharged by the rig's start pull, with the pump and R2-C2 nodes at the lock
voltage, the slow nodes taken from a calibration at the preset code and the lock voltage, and the
fit's points spread to cover the lock voltage.

The transistor bench no longer predicts the response from the filter's state equations. It runs
the same oscillator idle and with the top's current replayed, on the rig from a calibrated start
state, as `doc/notes/transistor-lock-judgement.md` describes.

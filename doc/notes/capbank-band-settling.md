# Capacitor bank: settling after a band change

The first version of the new bias took vref and vlow from a divider of twelve 5/0.35 segments (71 kohm, 25 uA) and lifted the off nodes through a 1/0.35 lvt pull-up. When every unit turns off at once (code 63 to code 0), about 4 pF of unit nodes must be charged from vlow to vref. With 17 kohm behind vref the tap fell below 0.5 V and had not returned 200 ns later, and the oscillator was still 6.6 MHz low 100 ns after the change (whole oscillator through the change, ss, schematic).

We lowered the divider to twelve 5/2.85 segments (8.6 kohm, about 210 uA at tt, 2.1 kohm at vref) and widened the pull-ups to 4/0.35. In the same run the error after the change is now:

| Corner | 50 ns | 100 ns | 150 ns |
|---|---|---|---|
| tt | -4.9 MHz | -0.6 MHz | -0.1 MHz |
| ss | -8.3 MHz | -1.9 MHz | -0.4 MHz |
| ff | -1.3 MHz | +0.1 MHz | 0.0 MHz |

Each figure is the mean frequency over 8 ns around that time, against the mean over the last 8 ns of a 200 ns run. What remains is set by the 50 um bias resistors and the unit node capacitance, about 25 ns per time constant. Shorter resistors would settle faster but double the tank loss at code 0, so we kept them. The change of every unit is the worst case, and the steps of the band search move fewer units.

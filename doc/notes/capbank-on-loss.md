# Capacitor bank: on-switch loss after the bias change

Holding the on nodes at vlow (0.15 V) instead of 0 V takes 0.15 V of gate drive and adds some body effect, so the 6 um switch per LSB lost Q. At 3 GHz the bank alone (tank nodes at 0.46 vdd, small signal) presented 1.48 mS at code 63 at ss, against 1.33 mS for the first cut, and 0.87 mS against 0.70 mS at tt. Against the coil's loss near 2.5 GHz that is roughly 3 % of the core's start-up loop gain at ss (an estimate).

We widened the switch to 7 um per LSB (two fingers of 3.5 um). The table gives the bank's conductance at 3 GHz from the same small-signal run, schematic.

| Corner | First cut, code 0 / 63 | Now, code 0 / 63 |
|---|---|---|
| tt | 0.041 / 0.672 mS | 0.079 / 0.624 mS |
| ss | 0.036 / 1.334 mS | 0.070 / 1.232 mS |
| ff | 0.046 / 0.362 mS | 0.089 / 0.335 mS |

At code 63 the bank is now better than the first cut at every corner. At code 0 the bank loses 0.03 to 0.04 mS more than the first cut, which is under 2 % of the coil's loss at the top of the range. The wider switches add 15 fF to the bank at code 0 (ss), which lowered the top of the range by 25 to 27 MHz at tt and ss.

# Transistor bench: 25 or 50 steps a tank cycle

The top, the start state's calibration, the charge deck and both rig runs share one fixed step. We
ran the whole bench at tt under `signoff sim` at 25 steps a tank cycle (13.3 ps) and, from a copy that
differed only in the step and the decks' CPU limits, at 50 (6.67 ps). Both used the same start-state
method (60 ns calibration, tank at the zero crossing) and extracted oscillator cells, while other
benches shared the machine.

| Figure | 25 steps | 50 steps |
|---|---|---|
| Reference period (ns) | 10.0525 | 10.0196 |
| Counts | 30 in all ten | 30 in all ten |
| End error (ps) | 276.7 | 275.3 |
| Pump charge over the run (fC) | -388.8 | -388.7 |
| Worst charge cycle | -34.80 against -31.93 fC (0.299 of the allowed) | -34.33 against -31.47 fC (0.303 of the allowed) |
| f_top - f_idle (MHz) | 1.150 | 1.643 |
| f_replay - f_idle (MHz) | 1.197 | 1.193 |
| Response ratio | 0.961 | 1.377 |
| Idle drift (MHz) | -0.560 | -0.815 |
| locked | 1 | 0 |
| Power (mW) | 19.55 | 19.56 |
| Top's run (CPU minutes) | 16.7 | 18.9 |
| Bench (cpu_minutes) | 28.0 | 33.4 |

The step moves the counts, the charges, the errors and the replay's response by less than their
noise, but not the top's own response. Against the idle rig the top ran 0.04 to 0.07 MHz fast before
its first measured reference edge at 25 steps, and 0.08 to 0.19 MHz fast at 50 steps, and at 50 steps
the difference from the replay grew from 0.27 to 0.57 MHz over the ten cycles where at 25 steps it
stayed within 0.1 MHz. The vctrl-open fault at 25 steps showed an offset of 0.18 to 0.23 MHz before
its first measured edge too. So the top and the rig differ by 0.1 to 0.6 MHz in a way the bench does
not yet explain, against a response of about 1.2 MHz and a window of -25 to +33 % on the ratio. The
ratio passed at 25 steps and failed at 50 on the same circuit, so it is not yet a robust figure.

The bench stays at 25 steps, because at 50 it saves nothing on this machine (the top's run took 18.9
CPU minutes against 16.7), and the difference in the ratio comes from the top-to-rig offset, not
from the step's known error. That offset, the idle drift (note on the start state) and a rerun of
this comparison with the 200 ns calibration are open.

## Offset taken out of the ratio

Each run's frequency is now taken as a change: its mean over the measured cycles less its own mean
from 2 ns to the first measured divided edge, before the pump acts except for the clearing pulse,
which the replay carries too. The ratio is (top change less idle change) over (replay change less
idle change), so an offset between the top and the rig that holds from the start cancels along with
the idle drift. On the records above this moves the 50-step ratio from 1.377 to 1.243 and the 25-step
one (200 ns calibration) from 0.944 to 0.914. On a run of the bench's 60 ns version at ff, whose top
ran 0.66 MHz faster than the idle rig before its first measured edge, it moves the ratio from 1.363
(locked = 0) to 0.920.

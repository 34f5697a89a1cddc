# Offset bench: CPU time over its budget

The static-phase row runs the offset deck for ten mismatch samples at every corner. Each sample is three 60 ns transients at a 10 ps step limit, one for each held level. On the loaded machine a sample took 57 to 85 s of CPU, so a corner took 8 to 11 minutes against the 4 minutes budgeted for the bench.

KLU cut a sample by about 15 % and left every figure the same to six digits, so the deck now uses it. We tried two faster step controls on one sample at tt, window centre and edges, with no mismatch:

| Change | CPU (s) | static_phase_ps | Moved |
|---|---|---|---|
| None | 80 | 9.88 | |
| Device bypass | 68 | 13.67 | +3.8 ps |
| 100 ps step limit, breakpoints every 20 ps near each edge | 24 | 12.32 | +2.4 ps |
| 100 ps step limit, breakpoints every 10 ps near each edge | 38 | 11.97 | +2.1 ps |

The charge a cycle is a few fC, and one ps of edge timing is 0.1 fC, so any change to the step control in the idle part of the cycle also moves the offset by ps. A run that meets the budget needs either a measurement whose figures are shown to converge at the coarser step or a shorter bench cycle, whose leakage charge would no longer be the 10 ns of the 100 MHz reference. The bench stays over its budget until then.

# Transistor bench: where its CPU goes, and six attempts to cut it

The plan gives the transistor bench 12 CPU minutes a corner. The CI run of db1a25e took 20.9, 18.2
and 25.2 at tt, ss and ff on 8 loaded cores: at tt the preset search and fit 1.74, the charge deck
0.65, the start state's 200 ns calibration 3.41, the top's run 11.31, and the idle and replay rig
runs 1.85 and 1.94. The same bench took 15.6 at tt on a lightly loaded machine, so the load alone
adds about a third.

## Where the top's time goes

`rusage all` at the end of the top's deck at tt (ngspice alone on one core, 25 steps a tank cycle,
KLU, the other cores busy):

| Figure | Top | Idle rig |
|---|---|---|
| Circuit equations | 8,326 | |
| Simulated time | 121 ns | 121 ns |
| Accepted time points | 9,444 | 9,430 |
| Rejected time points | 1,087 | 1,090 |
| Transient iterations | 47,637 | 43,237 |
| Transient analysis | 361 s, 288 s of it loading devices | 88 s |
| Parsing, setup, operating point and pauses | 132 s | 7 s |
| Elapsed on a busy core | 493 s | 95 s |

The largest step is 13.3 ps, and the average accepted step is 12.8 ps, so the step is close to both
the limit and the truncation-error control. The top costs four times the oscillator alone per time
point: the divider, PFD, pump, bias, lock window and calibration counter are all on transistors. Its
121 ns are the first divided edge at 9.55 ns, the 10 ns cycle in which the reference is placed
against the second, and the ten measured cycles.

## Attempts

All under `signoff sim` of the bench at tt unless marked, from copies that differed only in the
change, while five to seven other runs shared the 8 cores (two of them a CI run pinned to two
cores). CPU minutes on a shared machine vary by up to a third between runs, so the iteration counts
decide where they were taken.

| Change | What it did | Kept |
|---|---|---|
| Device bypass (`.options bypass=1`) in every deck | The charge deck failed: the pump switches' drain currents gave -43.2 fC where the 0 V source gave -36.3 fC at 400 ps. Bypass leaves a device's currents stale, and the top is read from those currents. | no |
| 20 steps a tank cycle instead of 25 | The top took 10.50 CPU minutes against 9.71 for a 25-step copy run beside it: the truncation-error control already holds the step near 13 ps. The ratio moved from 0.944 to 1.217 and the idle drift to 0.141 of the replay's response. | no |
| The calibration at 10 steps a cycle | It still wrote 144 points in its last 2 ns (60 at the limit) and took 3.55 CPU minutes against 3.36. Idle drift 0.087, ratio 0.869. | no |
| reltol 2e-3 in every deck | Ratio 0.955 at tt and 0.916 at ss, idle drift 0.049 and 0.115, worst charge 0.31 and 0.46, power 19.57 and 16.37 mW: all within their noise. But on one core the top took 45,994 iterations against 47,637 (3.4 % fewer), so the smaller CPU of these runs was the machine's load. | no |
| The start state extrapolated from three snapshots of an 80 ns calibration, 20 ns apart, node by node (a geometric trend) | Start state 1.08 to 1.19 CPU minutes against 3.2, but the idle drift rose to 0.188 at tt and 0.193 at ss. | no |
| The same from a 120 ns calibration, 25 ns apart | Idle drift 0.080 at tt and 0.151 at ss against 0.029 and 0.114 with 200 ns. | no |
| The preset's tuning fit without the varactor-charge runs, which the transistor bench does not use | Preset and fit 1.16 to 1.21 CPU minutes against 1.45 to 1.83 in the same conditions. | yes |

The extrapolation failed because the snapshots do not follow one exponential. A 300 ns run of the
calibration at tt shows why the calibration is long: the varactor gate bias network (gp, gn and
gbias, behind their bias resistors) settles with a time constant of about 34 ns. Its cycle means
were 0.2571, 0.2515, 0.2496, 0.2491 and 0.2490 V at 60, 100, 150, 200 and 250 ns, and the tank's
frequency 2.98456, 2.98388, 2.98364, 2.98358 and 2.98357 GHz. The tank's swing had settled by 60 ns.
But the node values at one phase of the tank cycle, which the start state takes, moved by growing
steps at tt in the 120 ns copy (1.9 and 2.7 mV), so a geometric trend fitted to them overshoots or
leaves the node.

## What remains

The top's run is set by its simulated time and its size. Ten measured cycles and a cycle to place the
reference cost about 8 CPU minutes on a lightly loaded core and 11 in CI; the two rig runs and the
calibration another 4 to 6. The calibration has since grown from 200 to 240 ns, about 0.6 CPU
minutes more a corner, so that the idle drift at ss stays under a tenth of the replay's response
(note on the start state). The bench stays above its 12-minute target, and signoff/pending lists it
with these figures.

# Prescaler bench: cost against its 1.5 CPU-minute share

The prescaler bench runs six transients (2.3 to 4.3 GHz), each 76 input cycles from an operating point, on about 680 transistors: the buffer, the prescaler, the nine load flip-flops and the whole calibration counter. The loads are about nine tenths of the devices, and ngspice evaluates every one of them at every Newton iteration. In the CI run of 9b0f40a the bench took 329, 294 and 364 s of CPU at tt, ss and ff, against 90 s in the plan's table. On the loaded machine here the unchanged bench took 410 s at tt.

## Where the time went

We counted with `rusage` in copies of the deck (tt, loaded machine).

- Every point changed `fin` and `tswitch` with alterparam and then called `reset`. A reset reloads the deck and expands the kit's models again, about 11 s of CPU each time, seven times a run (six points and the AC run).
- The `option klu` line inside the control section was dropped by every reset, so every run used the sparse solver (the log says "Using SPARSE 1.3").
- Each point took 2,446 time points at 32 steps an input cycle, and 9,900 to 11,050 Newton iterations.
- Each point's operating point took about 1,300 iterations, because the prescaler's latches send it to dynamic gmin stepping. It is the same at every point.
- The closing AC run (tank_load_ff) cost a reset and one more operating point, and no row reads it.

## What was changed

- The tank sources and the mode source are altered in place (`alter @vtp[sin]`, `alter @vmode[pwl]`), so the deck is expanded once. The deck reads the sources back and stops with an error if either was not altered.
- KLU is set in `.options`, where it holds for every run.
- The step limit is 1/16 of an input cycle, and at most 20 ps.
- The AC run and tank_load_ff are gone.

The counting code is unchanged. With alter and KLU at the old 32 steps a cycle the full tt run gave exactly the old figures, including period_error_cycles (2.2279e-5) and tank_load_ff (3.5332 fF), so altering the sources runs the same circuit as a reset.

## Attempts

| Attempt | Run | Counts | CPU (s) | Outcome |
|---|---|---|---|---|
| Unchanged bench | tt, six points | 6 x (11,050 + 1,300) iterations, 7 resets | 410 | reference, same load |
| Alter and KLU, 32 steps a cycle | tt, six points | 62,013 transient iterations | 390 | same figures to every digit |
| Step limit | tt, 4.3 GHz only | 32: 9,863 iterations, 2,446 points; 16: 6,146, 1,230; 12: 4,996, 926; 10: 4,541, 774; 8: 4,826, 846 with 162 rejected | | 8 moved periods by 0.07 cycles |
| abstol 1e-10, reltol 3e-3 | tt, 4.3 GHz, 16 steps | 6,144 and 6,047 iterations | | no saving, not used |
| itl1 500, noopiter, gminsteps 0 | operating point alone | 1,695 and 1,194 iterations; source stepping failed | | no saving, not used |
| Device bypass | tt, six points, 16 steps | 49,118 iterations against 47,410 | 220 against 164 | the operating point fell back to true gmin stepping (1,551 iterations a point) and the start state moved; not used |
| 16 steps a cycle | tt, ss and ff, six points | tt 47,410 iterations; ff 63,809 transient iterations, 203 rejected steps at 2.3 GHz | 158, 141, 282 | ff slower than tt |
| 16 steps a cycle, at most 20 ps | tt, ss and ff, six points | ff 2.3 GHz alone: 10,612 iterations and 1 rejected step, against 17,842 at 27 ps and 12,411 at 1/32; tt 2.3 and 2.7 GHz: 16,029 against 14,126 | 212, 190, 252 | the bench as it stands |

The two CPU figures in a row come from runs made one after the other. Runs of one deck on the shared machine differed by up to 35 % (the same 4.3 GHz deck took 42 and 57 s), so the counts are the better guide.

## Convergence of the step

The counts and the range were the same at 32, 16 and 12 steps a cycle at ss (2.3 and 4.3 GHz) and at every corner with the final limit. We also read the po edges by interpolation from the saved waveforms.

| ss | 32 steps | 16 steps | 12 steps |
|---|---|---|---|
| ck to po delay at 4.3 GHz (cycles) | 0.269 | 0.291 | 0.306 |
| ck to po delay at 2.3 GHz (cycles) | 0.693 | 0.698 | 0.703 |
| period_error_cycles, read to the step (2.3 and 4.3 GHz) | 1.6e-5 | 6.0e-6 | 0.057 |
| rejected steps | 0 | 0 | 50 |

At ff and 2.3 GHz the delay was 0.4252 cycles at 1/32 and 0.4276 at 20 ps. A miss costs a whole input cycle and the check allows 0.4, so the 5 ps that the delay moves at 4.3 GHz and ss is far inside it.

## Figures

| Figure | Before (tt, ss, ff) | After (tt, ss, ff) |
|---|---|---|
| failures | 0, 0, 0 | 0, 0, 0 |
| cal_failures | 0, 0, 0 | 0, 0, 0 |
| lowest_ghz | 2.3, 2.3, 2.3 | 2.3, 2.3, 2.3 |
| highest_ghz | 4.3, 4.3, 4.3 | 4.3, 4.3, 4.3 |
| period_error_cycles | 2.2e-5, 2.3e-5, 2.3e-5 | 0.040, 0.040, 0.050 |
| tank_load_ff | 3.53, 4.11, 2.73 | not measured |

period_error_cycles is read to the time step. At 32 steps a cycle the steps fell on the same phase of every input cycle, so every period read whole. With the coarser step a few steps are rejected near the edges, the points drift in phase, and an edge can read one step late. No row reads it, and it stays far below the 0.4-cycle check.

## Target not met

The bench still takes about twice its 90 s (212, 190 and 252 s here, against 410 s for the unchanged bench at tt). With the changes above nearly all of its time is Newton iterations: about 1,300 for each operating point and 5,000 to 10,000 for each transient, four to six a time step. The remaining steps cannot go without changing what a row reads:

- Each point needs its 76 cycles. The switch comes after 40 cycles because at ss and -40 C the first po edge comes 13 cycles after the start, and the last period by 5 ends near cycle 75.
- Fewer frequency points would cut the cost in proportion, but prescaler_failures counts the points from 2.3 to 4.3 GHz, so that is a change to the row.
- The load flip-flops and the counter are the real load on po.

A `.nodeset` on the prescaler's latches could let each operating point converge without gmin stepping (about 15 % of the iterations), as the oscillator sweep does, but it was not tried.

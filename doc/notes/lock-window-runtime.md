# Lock window: testbench run time

The lock-window testbench drives the PFD, pump, filter and lock-window cell with ref and an fdiv whose edge moves against ref's every cycle, and reads the verdict on in_window 2 ns into the next cycle. Each pair of cycles has fdiv lag, then lead, by the same error, so the pump's charge cancels. The rows read the smallest lag and lead errors that set in_window low (20 ps resolution), and whether a 2 ns pair flags and a 0.35 ns pair passes.

The first testbench swept the error from 0.55 to 1.65 ns in 20 ps, 119 cycles in one 1.19 µs run at a 50 ps step, and fdiv came from a B-source built from nested functions of time. It took 2.9 CPU-minutes at tt in the CI run of 9b0f40a.

## Where the time went

At tt on one thread (`rusage all`):

- 25,669 time points and 93,921 Newton iterations, almost every step at the 50 ps limit.
- The B-source cost about 0.6 ms an iteration, as much as all the transistors. Its edges are not breakpoints, so a step could land anywhere on fdiv's 100 ps edge.
- A longer step limit moved the windows by one or more 20 ps steps, so the step limit has to stay at 50 ps.

## The testbench now

- fdiv is a PWL written in the control section before each run, so every fdiv edge is a breakpoint and the source costs nothing to evaluate.
- The sweep runs twice. The first run takes an aligned pair, the 2 ns and 0.35 ns pairs and errors from 0.55 to 1.65 ns in 100 ps. The second takes an aligned pair and the errors in 20 ps steps above the largest coarse error that left in_window high on either side, up to the smallest that set it low. This is 44 cycles against 119, and it reads the same figure as the single sweep as long as a larger error never clears a flag, which the single sweep also assumed.
- KLU and device bypass are set.
- A verdict that cannot be read in some cycle (no in_window vector, for example) stops the run with an error instead of reading as flagged.

The measurement is covered by tests with an ideal window cell of known lag and lead thresholds (both orders), a case below the sweep and one above it, and a missing in_window.

## Attempts

CPU is the deck's own line on a machine shared with other runs, so the iteration counts are the better comparison. Windows are lag / lead at tt.

| Run | Step limit | CPU (s) | Iterations | Time points | Windows (ns) |
|---|---|---|---|---|---|
| B-source fdiv, sparse solver (as in 9b0f40a) | 50 ps | 214 | 93,921 | 25,669 | 0.97 / 0.97 |
| B-source, KLU and bypass | 50 ps | 165 | 94,030 | 25,680 | 0.97 / 0.97 |
| B-source, KLU and bypass | 200 ps | 77 | 51,099 | 10,762 | 0.99 / 1.03 |
| B-source, KLU and bypass | 500 ps | 67 | 45,767 | 8,431 | 0.99 / 0.55, 0.35 ns pair flagged |
| PWL fdiv, KLU and bypass | 50 ps | 105 | 96,285 | 26,306 | 0.99 / 0.97 |
| PWL fdiv, KLU and bypass | 200 ps | 97 | 55,850 | 12,006 | 0.97 / 0.99 |
| PWL fdiv, KLU and bypass | 500 ps | 62 | 49,857 | 9,924 | 1.01 / 0.99 |
| PWL fdiv, two runs (now) | 50 ps | 55 | | | 0.99 / 0.97 |

To find the converged windows at tt we ran the PWL testbench with a single sweep from 0.85 to 1.15 ns:

| Step limit | Iterations | Time points | Windows (ns) |
|---|---|---|---|
| 10 ps | 124,400 | 39,697 | 0.99 / 0.97 |
| 20 ps | 66,771 | 20,163 | 0.99 / 0.97 |
| 100 ps | 21,638 | 5,231 | 0.97 / 0.97 |

The lag threshold at tt lies just under 0.99 ns, so a step that misplaces fdiv's edge by a few picoseconds moves it by one 20 ps step. The first testbench read 0.97 ns for this reason, and the testbench now reads the 0.99 ns of the 10 and 20 ps runs. At ss and ff the windows are unchanged (1.33 / 1.33 and 0.75 / 0.73 ns).

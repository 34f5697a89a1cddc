# Bandwidth bench: charge near lock depends on the step and on the cycles before

The bandwidth bench takes the loop's gain from the charge that the transistor PFD and pump put into the loop filter in one reference cycle, against the divided clock's edge error. Its slope over ±20 ps is Icp in the model's sense: an ideal pump gives Q = −Icp·e, the mean current is Q / Tref and the phase error is 2π·e / Tref, so the PFD's gain is Icp / 2π in A/rad. At ±20 ps the charge is only about ±2.5 fC, and 0.1 fC moves the slope by 2.5 %. Two effects of that size were found at tt, both on the standalone deck with the schematic cells.

## Step limit

The deck first ran with the offset bench's 10 ps step limit. Coarser steps were tried on a table of nine errors (±40, ±20, ±10, ±5 and 0 ps), one cycle at each error:

| Step control | CPU (s) | Slope (µA) | Charge at −20 / +20 ps (fC) |
|---|---|---|---|
| 10 ps limit | 64 | 126.0 | +2.29 / −2.75 |
| 5 ps limit | 120 | 122.4 | +2.24 / −2.65 |
| 20 ps limit, reltol 1e-4 | 43 | 126.1 | +2.03 / −3.08 |
| 50 ps limit, breakpoints every 5 ps from 0.3 ns before to 1.2 ns after each edge | 91 | 122.9 | +2.22 / −2.67 |
| 50 ps limit, breakpoints every 5 ps from 0.1 ns before to 0.5 ns after each edge | 59 | 140.2 | +1.48 / −4.50, not monotonic |

A 40 ps limit gave a table that is not monotonic either. The breakpoint grid agrees with the 5 ps run only when it covers the first 1.2 ns after the edge, where the pump's switches and output nodes still settle, and then it costs more than the 10 ps limit. We kept the 10 ps limit, as the offset bench uses, so the two benches see the same pump. Its slope reads about 3 % above the 5 ps run's, which is a crossover about 2.5 % high.

## Memory of earlier cycles

The charge of a cycle also depends on the errors of the cycles before it. On the nine-error table at the 10 ps limit, with one cycle at each error the slope was 126.0 µA, and with two cycles at each error, the second integrated, it was 129.7 µA. The same second cycle at −20 ps gave 2.37 fC after two cycles at −40 ps and 2.23 fC after the three settling cycles at 0 ps. Near the crossover the phase error changes by well under a picosecond from one cycle to the next, so the loop sees the charge of a steady error.

The bench runs seven errors from −20 to +20 ps after three settling cycles, holds each error for two cycles and integrates the second, 17 cycles in all, and fails if the pump node leaves the window centre by more than 10 mV over the run. On that table at tt the slope is 126.6 µA with two cycles at each error and 130.5 µA with four (90 s and 163 s of CPU), so the memory reaches past two cycles and the bench's figure reads about 3 % under the steady one. At the 10 ps step limit the two errors roughly cancel, but neither is removed. Four cycles at each error would cost about 70 s more a corner, over the bench's budget.

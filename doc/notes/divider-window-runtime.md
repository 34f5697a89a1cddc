# Divider: testbench run time

The first divider testbench ran the ratios for 145 ns at 50 steps a cycle and then a 640 ns calibration window at 25 steps a cycle, 42 minutes at tt on one thread. The whole divider has about 800 transistors and costs about 4 ms a Newton iteration, with four to six iterations a step, so most of the time went into the window.

The testbench is one run (153 ns in 9b0f40a, now 140 ns):

- The calibration gate is 8 reference cycles (80 ns) instead of the search's 64. At 3.00 GHz with S = 0 the exact count is 60, which runs the counter through bit 5 and checks that the higher bits stay cleared. A 16-cycle gate (120 counts) took 4.8 minutes at ff, too close to the 5-minute budget.
- The ratios follow the window in the same run. Kit flip-flops clocked by the falling edge of fdiv stand in for the logic and step (P, S) through (7, 0), (7, 1), (7, 2), (7, 3) and (8, 0), so N = 28 to 32 fall in five consecutive fdiv periods. This replaces the fixed-time steps, which needed two fdiv periods a ratio.
- The step is capped at 10 a cycle, since the testbench counts edges. Truncation error control still shortens the steps on the edges.
- KLU and device bypass together cut the cost of a step by about half. Every count and the mode-control loop (1.52 against 1.54 periods at tt) agreed with a run without bypass.

The 153 ns run took 1.5 minutes of CPU at tt, 1.8 at ss and 3.5 at ff on one thread on a quiet machine.

## CPU in the CI run of 9b0f40a

The CI run of 9b0f40a took 3.2, 2.2 and 5.2 CPU-minutes at tt, ss and ff, against a share of 1.5 a corner in the plan. We profiled the unchanged testbench at tt with `rusage all` on a shared machine:

| Part | Count | CPU |
|---|---|---|
| Netlist and kit parsing | | about 9 s |
| Operating point | 1,150 iterations | about 5 s |
| Transient | 6,075 time points (5,065 accepted, 1,010 rejected), 36,219 iterations | 204 s, of which 150 s loading devices |

The run is one analysis, and its 153 ns are the 80 ns window, the release of the sequencer and the five ratio periods, so little of it can be cut without dropping a row's case. Almost every step sits at the 10-a-cycle limit, and a step costs six Newton iterations of about 5.6 ms each.

A longer step limit does not help, because the truncation error control already holds the step near 10 a cycle on the buffer's and prescaler's edges:

| Step limit | CPU (s) | Iterations | Time points (rejected) | mode_loop_periods | Ratios |
|---|---|---|---|---|---|
| 10 a cycle (as in 9b0f40a) | 220 | 36,219 | 6,075 (1,010) | 1.5036 | 28 to 32 within 0.01 |
| 6 a cycle | 225 | 39,310 | 6,598 (1,789) | 1.6182 | 28 to 32 within 0.03 |

The longer limit gave more rejected steps, no saving, and moved the mode-control loop by 8 %, so the testbench keeps 10 a cycle.

The operating point does not explain the cost at ff. Dynamic gmin stepping fails at ss and ff and true gmin stepping then converges, but the operating point costs about 6 s at both corners (1,915 and 1,383 iterations). In the CI run ff needed 6,538 accepted time points against 4,621 at ss (1.4 times) and about 48 ms a point against 28 ms (1.7 times). The unchanged testbench at ff on the shared machine took 383 s with 89,044 transient iterations over 8,948 time points, of which 2,410 were rejected. That is about 10 iterations a point against 6 at tt, and a rejected step for every 2.7 accepted against one for every 5. Most of the extra cost at ff is therefore Newton iterations and rejected steps on the faster edges at -40 C, and not the operating point.

## Step limit and Newton settings

We screened each setting on the first 30 ns of the run (operating point, start-up and 24 ns of the window), one run at a time on the shared machine. The counts are ngspice's own (`rusage all`). CPU varied by about 15 % with load between runs of the same deck, so the counts decide.

| Setting (trap, KLU and bypass unless stated) | Corner | Iterations | Time points (rejected) | CPU (s) |
|---|---|---|---|---|
| As in 9b0f40a | ff | 17,050 | 1,738 (460) | 60 |
| bypass=0 | ff | 17,717 | 1,744 (460) | 89 |
| itl4=30 | ff | 17,050 | 1,738 (460) | 60 |
| abstol=1e-10 | ff | 16,762 | 1,760 (486) | 59 |
| vntol=1e-4 | ff | 16,409 | 1,762 (488) | 72 |
| chgtol=1e-12 | ff | 17,626 | 1,189 (88) | 68 |
| reltol=3e-3 | ff | 18,745 | 1,263 (124) | 68 |
| method=gear | ff | 14,658 | 2,670 (834) | 72 |
| xmu=0.4 (damped trap) | ff | 19,932 | 1,689 (395) | 71 |
| Step limit 15 a cycle | ff | 16,324 | 1,629 (69) | 67 |
| Step limit 20 a cycle | ff | 10,931 | 1,814 (0) | 52 |
| Step limit 25 a cycle | ff | 12,215 | 2,276 (0) | 57 |
| Step limit 30 a cycle | ff | 13,513 | 2,714 (0) | 64 |
| As in 9b0f40a | tt | 7,111 | 1,199 (198) | 47 |
| xmu=0.4 (damped trap) | tt | 6,801 | 1,101 (127) | 50 |
| method=gear | tt | 10,878 | 2,186 (599) | 57 |
| Step limit 20 a cycle | tt | 9,202 | 1,814 (0) | 49 |

Raising the iteration limit of a step (itl4) from 10 to 30 left every count unchanged, so no step reaches the limit and the rejected steps come from the truncation error control. Looser Newton tolerances (abstol, vntol) save 2 to 4 % of the iterations. Looser charge and relative tolerances (chgtol, reltol) lengthen the steps and cut the rejections, but each step then needs more iterations and the total rises. Gear halves the iterations a point at ff but needs 50 % more points, and at tt it costs 50 % more iterations. None of these was worth a full run, so their figures were not checked.

The step limit is the one setting that explains ff. At 10 and 15 a cycle ff needs about 10 iterations a point, and at 20 a cycle it needs 6 with no rejected step, which cuts the iterations by 36 %. At tt the same limit costs 29 % more iterations, because tt converges in 6 iterations at 10 a cycle already. The counts do not show which nodes limit the step. The sharp change between 15 and 20 a cycle suggests that the faster edges at ff (1.89 V, -40 C) move some nodes by most of the supply within one step longer than about 20 ps, and Newton then needs about ten iterations to follow them. One limit for all corners therefore trades tt against ff, and the testbench keeps 10 a cycle. A limit of 20 a cycle at ff alone would need the corner in the deck, which signoff does not pass today. We did not run the trace with fewer saved nodes or with an .ic of the flip-flop states, since the saved vectors do not enter the truncation error control.

## Lead-in, gap and tail

The gate now opens at 3.333 ns (10 cycles at 3 GHz) instead of 6 ns, and the sequencer is released at 83.667 ns instead of 93 ns, so the window still lasts 80 ns and the release still follows its close. The run ends at 140 ns. The last fdiv rise of the ratio periods falls at about 136.7 ns at ff, and the end-of-run check now starts from seq_first, which falls inside the first of the five periods, so a run too short for the last period stops with an error.

Both moves are whole periods. The gate moves by two po periods (8 cycles at S = 0) and the release by one fdiv period (28 cycles at N = 28). A first try moved them by 3 ns and 7 ns (9 and 21 cycles), and at tt it gave cal_count 61 and mode_loop_periods 1.734. The window then opens at another phase of po, and the first mc edges after the release come from another state of the counters, so that try changed what the rows read and was dropped. The new S reaches the swallow counter only at the load after the sequencer's first step, about 12 ns after the window closes, so the short gap leaves the window at P = 7 and S = 0.

| Run | Corner | CPU (s) | Iterations | Time points (rejected) | mode_loop_periods | count_28 to count_32 | cal_count |
|---|---|---|---|---|---|---|---|
| 9b0f40a, CI | tt | 192 | | 5,065 accepted | 1.5036 | 27.998, 29.010, 29.993, 31.005, 32.006 | 60 |
| 9b0f40a, shared machine | tt | 220 | 36,219 | 6,075 (1,010) | 1.5036 | as in CI | 60 |
| Moved by 3 ns and 7 ns | tt | 150 | 32,941 | 5,495 (875) | 1.7341 | 28.006, 29.001, 29.990, 31.009, 32.001 | 61 |
| Moved by whole periods | tt | 160 | 33,167 | 5,561 (920) | 1.5059 | 28.013, 28.995, 30.001, 31.003, 31.987 | 60 |
| 9b0f40a, CI | ss | 130 | | 4,621 accepted | 2.0694 | 28.001, 28.999, 29.999, 30.999, 32.000 | 60 |
| Moved by whole periods, signoff | ss | 109 | | 4,232 accepted | 2.0785 | 28.001, 29.000, 29.998, 30.999, 32.000 | 60 |
| 9b0f40a, CI | ff | 312 | | 6,538 accepted | 1.1931 | 27.985, 29.004, 30.008, 30.988, 32.013 | 60 |
| 9b0f40a, shared machine | ff | 383 | 89,044 | 8,948 (2,410) | 1.1931 | as in CI | 60 |
| Moved by whole periods | ff | 318 | 82,061 | 8,220 (2,238) | 1.2263 | 27.996, 28.997, 29.987, 31.000, 32.011 | 60 |
| Moved by whole periods, signoff | ff | 304 | | 5,982 accepted | 1.2263 | as above | 60 |
| Moved by whole periods, step limit 1/10.01 of a cycle | ff | 304 | 80,525 | 8,234 (2,269) | 1.3269 | 27.984, 29.005, 30.030, 30.971, 32.014 | 60 |

Every run had failures 0 and cal_error 0. At tt and ss, runs that differ only in where the time points fall moved mode_loop_periods by 0.002 and 0.009 periods (0.15 and 0.44 %) and the counts by up to 0.02. At ff the same testbench with the step limit 0.1 % shorter gave 1.3269 against 1.2263, and the counts moved by up to 0.03. At 10 steps a cycle mode_loop_periods is therefore resolved to about 0.01 periods at tt and ss but only to about 0.1 periods (8 %) at ff. The likely cause is that the ck and mc edges at ff last about one 33 ps step, and the when measure interpolates linearly across the step. The move at ff from 1.1931 to 1.2263 lies within that. The step limit and the release phase move the figure further (8 % at tt for a limit of 6 a cycle, 15 % at tt for the release at another phase).

## Status

The share of 1.5 CPU-minutes a corner is not met after three recorded attempts (a longer step limit, the Newton and step settings, and the shorter lead-in, gap and tail). The change kept saves about 8 % of the transient iterations at tt and ff (33,167 against 36,219 and 82,061 against 89,044), which scales the CI figures of 9b0f40a to about 2.9, 2.0 and 4.8 CPU-minutes at tt, ss and ff. The remaining cost is the Newton iterations on about 800 transistors over a run that every row needs.

The best further step is a limit of 20 a cycle at ff only. In the screens it cut the iterations at ff by a third with no rejected step, and the finer step may also resolve mode_loop_periods at ff better (not measured). The deck has no setting of its own for each corner, so this needs the corner or a step parameter passed to the deck by signoff. Even then ff would stay near 3 CPU-minutes, twice its share.

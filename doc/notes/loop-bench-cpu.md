# Loop bench: CPU a corner

The loop bench took 48 to 49 minutes a corner in the CI run of f27a975, and it ran its transistor
decks in a thread beside the settling run and its two preset fit decks side by side. Every deck now
runs after the one before it, and the bench prints `cpu_minutes` (user and system time of the bench
and of every child it waited for) as its last line.

We timed each deck at tt under `signoff sim` while other benches shared the 8 cores, from the CPU
time that the kernel counts for each ngspice process. The loaded machine costs more CPU a step than
the CI run did (77 minutes in all against 48), so the columns compare with each other and not with CI.

| Part | Before (CPU min) | After (CPU min) | Change |
|---|---|---|---|
| Preset search, fit and varactor load | 6.9 | 1.4 | 7 decks of 20 ns, then the rig's calibration and varactor decks, became the calibration, one or two search decks of three codes each, and the varactor deck, whose Kvco check gives the fit |
| Pump and filter for the model | 1.4 | 0.8 | unchanged, run one deck after the other |
| Settling run, 12 us | 21.3 | 19.9 | largest step 2 ns instead of 500 ps |
| Alignment run, 30 ns | 9.9 | 0 | dropped, the transistor run pauses at its own first divided edge |
| Ten-cycle transistor run | about 38 | 24.5 (29.5 in a more loaded run) | one run of 121 ns at 50 steps a tank cycle instead of 114 ns at 6 ps after the alignment run |
| In all (`cpu_minutes`) | about 77 | 46.8 | |

The transistor run before was stopped after 2.4 minutes, and its figure is the alignment run's
119 ms a step times its 19,070 steps.

## Where the time goes

Both long runs are limited by their steps. The transistor run takes exactly its largest step
(6.67 ps) from start to end, and a step of the whole top costs about 100 ms, so its cost follows the
simulated time. The first divided edge comes at 9.7 ns. Holding the main counter at 4 in the
operating point did not bring it forward, because the `load` flop also starts high and reloads P
on the first po edge.

The settling run takes about 125 steps a reference cycle at 7 to 9 ms each. Three quarters of them
fall within 1.5 ns of the reference's rising edge (PFD, pump, modulator and d_osc events) and a
quarter around the falling edges at 5 ns. Only about 20 steps a cycle lie between, so the 2 ns step
saved 22 % on the first 1.5 us and not more, and the phase errors of the two agree there to 2.3 ps
(0.8 ps rms). The whole runs, under different loads, took 21.3 and 19.9 minutes.

The bench stays at about 47 CPU-minutes a corner on this machine against a target of 20. Both
runs that remain are limited by their steps, so the target needs either fewer simulated
nanoseconds of the whole top or a cheaper settling step (the ideal PFD and pump were not timed).

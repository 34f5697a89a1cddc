# Pump bench: CPU time over its budget

The pump bench runs the deck twice a corner, at the corner's temperature and at -40 C for the cold start-up row. At tt the two runs used 562 s of CPU on the loaded machine against the 5 minutes a block bench is given (428 s at ss, 333 s at ff). The current run (140 ns, five rigs) took about a fifth of a run, the op points at three temperatures about a tenth, and the hold run (71 us at a 20 ns step limit) the rest, although only the hold rig moves in it.

We made two changes:

- KLU nearly halves the cost of a step. It moved no figure by more than 0.1 % except the power-down leakage at ss and -40 C (iref_pd 3.2 to 1.1 pA, icml_pd 6.6 to 5.6 pA), which lies below the simulator's 1 pA current tolerance.
- Device bypass was tried on the hold run alone, where four rigs sit idle, and cut that run by about 40 %. In the current run it moved the centre match from -0.04 % to -0.39 %, and in the op points it kept the devices of the previous temperature (the cold calibration level fell from 1.18 to 0.77 V). It is not used, for the reason below.

With bypass in the hold run the two runs of a corner took 223, 250 and 213 s at tt, ss and ff. With KLU alone ss took 310 s on the loaded machine, about 10 s over the 5 minutes, and that is the deck as it stands.

Bypass moved the held node's slow final approach. hold_cal_settle_us, which no row reads, went from 10.8 to 7.9 us at ss and -40 C and from 5.48 to 5.41 us at ff, and hold_cal_error_mv (pump_hold_cal) from -3.90 to -3.74 mV at ss and -40 C and from -2.83 to -2.86 mV at tt and -40 C. The settling time is the last time the node is 5 mV or more from its final level, and near the end the node moves by a few mV over microseconds, which is the change that bypass lets pass without a new evaluation. With KLU alone neither figure moved. A 50 ns step limit in the hold run would have halved that run again, but at -40 C it cut the settling time from 7.9 to 1.5 us, so the limit stays at 20 ns.

The deck has since become a single rig (doc/notes/pump-bench-one-rig.md), which brought the two runs of a corner to about 20 s.

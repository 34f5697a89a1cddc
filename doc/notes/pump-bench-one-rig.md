# Pump bench on one rig

The pump bench now holds one rig (bias, PFD, pump and the buffer's diode load) instead of five. The netlist holds the start-up and hold set-up, a 10 us supply ramp with the pump node on the loop filter. After that run the control block alters the sources to the current set-up, with the supply steady, the holds low and the pump node on the ideal source vwin, and runs the current measurement once at each window point. A short run with pd high gives the power-down currents, and the op runs at -40, 40 and 125 C come last as before. The rows read the same windows and sample times as in the five-rig deck.

The side of the pump node not in use is left on 1 Tohm (rfilter and rwin, 1 mohm when in use). Note that vwin must sit at 0 V during the hold run. At VDD/2 it charged the unpowered pump node to 71 mV through the 1 Tohm path, gmin and source stepping failed in the op at zero supply at ss and -40 C, and pump_hold_cal at that condition moved by 14 uV.

## Where the CPU went

In the five-rig deck every rig was evaluated at every step of both transients and of the op runs, although each of them read one or three rigs. The hold run alone, 71 us at a 20 ns limit with the other four rigs idle, took about three fifths of the iterations. Counts below are from `rusage` in copies of the tt deck, run back to back at a load average of about 6 with the compatibility mode that signoff uses (`hs a`).

| Part | Five rigs (before) | One rig (now) |
|---|---|---|
| Current run | 140 ns, 805 points, 2984 iterations | 3 x 140 ns, 412 points and about 1700 iterations each |
| Hold run | 71 us at 20 ns, 3803 points, 9626 iterations | 71 us at 80 ns, 1097 points, 2935 iterations |
| Power-down | in the current run | 90 ns, 281 points, 1225 iterations |
| Op runs at three temperatures | 3408 iterations | 2951 iterations |
| Whole run | 16018 iterations, 116 s | 12300 iterations, 11.8 s |

An iteration of one rig costs about a seventh of one of five. Note that a plain `ngspice -b` run without that compatibility mode spends 39 s expanding the five rigs' subcircuits (2.7 s with it), and its figures differ from signoff's, by up to 2.6 % in a figure that a row reads (the match at ff, 0.4424 against 0.4312 %).

## Steps

The hold run integrates with gear and an 80 ns step limit, and the current runs use a 0.5 ns limit. With trap, steps above 20 ns leave a ringing on the calibration level's node, which pump_hold_cal reads at 30.9 us. In plain ngspice runs trap at 40 ns moved pump_hold_cal at ss from 2.7345 to 2.766 mV and trap at 80 ns moved it at tt from -0.979 to -0.807 mV, while trap at 10 ns and gear at 40 and 80 ns agreed with trap at 20 ns within 0.1 %.

The figures at two steps, in runs of the tt, ss and ff decks with signoff's compatibility mode:

| Figure | Corner | Gear 80 ns, 0.5 ns (now) | Gear 40 ns, 0.2 ns | Trap 20 ns, 0.5 ns |
|---|---|---|---|---|
| pump_hold_cal (mV) | tt | -0.9790 | -0.9791 | -0.9793 |
| | ss | 2.7339 | 2.7338 | 2.7323 |
| | ff | -2.606 | -2.606 | -2.604 |
| pump_match (%) | tt | 0.24589 | 0.24539 | 0.24589 |
| | ss | -1.00434 | -1.00670 | -1.00434 |
| | ff | 0.43086 | 0.43126 | 0.43102 |
| Icp dn (uA) | tt | 100.411 | 100.413 | 100.411 |

The held levels, the start-up ratios, cal_level and the power-down currents agree within 0.001 % at all three settings. hold_cal_settle_us, which no row reads, moved by up to 0.05 us, because it is read to one step. The match moves by 0.24 % of its value at ss between 0.2 and 0.5 ns, below the 0.8 % by which the plain and the signoff runs of the unchanged deck differ there.

## Attempts

| Attempt | Result |
|---|---|
| One current run of 420 ns, vwin stepped from centre to low edge to high edge while DN was set | Rejected. The currents after a step took longer than the run to settle: the high edge's match read 2.15 % at tt against 0.15 % from its own op, and 3.35 % against 0.57 % at ss and -40 C (plain runs). Each window point has its own run from an op. |
| Trap at 40 ns in the hold run | Rejected. pump_hold_cal moved by 1.2 % at ss, from the ringing on vcal. |
| Temperature levels from one `dc temp` sweep from 125 to -40 C in 5 C steps | Rejected. It needed 454 iterations against about 2650 for three op runs, but the level at -40 C read 1.18345 V against 1.18313 V from the op, which agrees with a separate deck run at -40 C. |
| Power-down currents from an op with pd high | Rejected. At ss and -40 C the op left the PFD's latches at their metastable point (both outputs high, internal nodes near 0.71 V) and read 9.70 uA against 5.30 uA in signoff's runs. The power-down run now applies the same edges and reads the idle window at 78 to 88 ns, as the powered-down rig did. |
| vwin at VDD/2 during the hold run | Rejected, as described above. |

## Result

CPU of the two runs of a corner (the corner's own and the one at -40 C), from the decks' own count, in minutes:

| Corner | CI run of 9b0f40a | One rig, `signoff sim` |
|---|---|---|
| tt | 5.01 | 0.34 |
| ss | 4.85 | 0.31 |
| ff | 4.72 | 0.33 |

The `signoff sim` runs were made at a load average of about 5. The fault pump_cal_centre_tap still fails pump_hold_cal at -60.59, 268.6 and -244.2 mV (tt, ss, ff), the same as in the CI run, and its three runs took 0.46 CPU-minutes against 5.63.

Every figure that a row reads stayed within 0.3 % of the CI run at tt, ss, ff and -40 C. Among the figures no row reads, match_center_pct moved from -0.0391 to -0.0359 % at tt and amp_offset_center_mv from -0.247 to -0.266 mV, both about 8 % and both from the 0.5 ns step limit. They are small differences of larger currents and voltages. The power-down currents agree within 0.1 %.

# Model bench: CPU time

The model bench measures the drawn oscillator, the pump and the filter at each corner and runs the model on them. Its decks run one after another on one thread, so its CPU time is the sum of the decks below. The plan gives it 9 CPU minutes a run.

## Where the time goes

CPU minutes at tt, from the bench's own per-part lines. The CI run of 9b0f40a is the baseline, and the unchanged bench was run again here under `signoff sim` while the machine's load rose from 2 to 6.5.

| Part | CI run of 9b0f40a | Unchanged, here |
|---|---|---|
| Calibration | 1.00 | 0.99 |
| Bands, weights and check | 5.20 | 5.77 |
| Pushing | 0.33 | 0.34 |
| Kicks | 4.58 | 6.12 |
| Device noise | 0.10 | 0.34 |
| Kvco check and varactor charge | 1.38 | 1.87 |
| Pump and filter | 0.95 | 1.55 |
| Whole bench (cpu_minutes) | 13.72 | 17.22 |

The pump decks did not change between the two and took 1.6 times as long in the second, so the load alone explains most of the difference. We took ngspice's own counts (`rusage all` in scratch copies of the tt decks) to compare like with like:

| Deck | Transients | Time points | Iterations | CPU (s) |
|---|---|---|---|---|
| Kicks, 24 kicks | 2 | 20,430 | 78,307 | 279 |
| Bands and LSB weights | 69 for 59 points | 15,870 | 61,319 | 256 |
| Pump static (DC and two .noise) | | | | 18 |
| Pump pulse | 1 | 4,058 | 12,039 | 25 |

The loaded rig has 2,602 equations. A time point takes 3.85 Newton iterations, and device evaluation is 78 % of the analysis time, so the cost follows the number of time points in every transient deck. Setting up a deck costs about 10 s beyond its analyses.

## Kick schedule

The kicks are placed at the expected oscillation period, but a run at 50 steps a cycle oscillates slow by the trapezoidal rule's (2π/50)²/12, 0.13 %. Over the 8 cycles between kicks that put each kick 0.011 of a cycle short of its phase at tt, and the 24 kicks spanned 0.465 to 1.174 of the cycle instead of a whole one. The ISF's mean and its rms are means over the kicks, so both were biased by the 0.29 of the cycle that no kick reached, where the sensitivity is most negative.

The schedule now follows the simulated period. With 24 kicks the phases then step by 0.0415 of a cycle and cover it once, and the ISF's mean falls from 0.322 to 0.045. The earlier finding that 12 kicks, or kicks 5 cycles apart, moved the ISF's mean by 15 to 22 % was largely this bias, because the drift, and with it the part of the cycle covered, changes with the count and the spacing.

## Kick count and spacing

With the schedule fixed we reran the kick deck at tt with fewer kicks and closer kicks, and evaluated the model with everything else from the same run:

| Kicks | Cycles apart | ISF mean | ISF rms | 1/f³ corner | L(1 MHz) | jitter_oscillator_ps | jitter_ps |
|---|---|---|---|---|---|---|---|
| 24 (old schedule) | 8 | 0.322 | 0.857 | 1418 kHz | −116.89 dBc/Hz | 0.2932 | 1.4321 |
| 24 | 8 | 0.045 | 0.908 | 1225 kHz | −116.65 dBc/Hz | 0.2971 | 1.4329 |
| 16 | 8 | 0.041 | 0.910 | 1230 kHz | −116.64 dBc/Hz | 0.2977 | 1.4330 |
| 12 | 8 | 0.033 | 0.898 | 1356 kHz | −116.49 dBc/Hz | 0.3058 | 1.4347 |
| 16 | 5 | 0.028 | 0.893 | 1235 kHz | −116.79 dBc/Hz | 0.2927 | 1.4320 |

At tt, 16 kicks agree with 24 within 0.3 % in every figure but the ISF's mean, whose 0.004 is the estimate's own scatter. Twelve move the oscillator's jitter by 2.9 % and the corner by 11 %. Five cycles apart the oscillator's jitter falls by 1.5 %, because a kick's slow tail through the gate buses is still running when the next comes. Sixteen kicks 8 cycles apart would write 13,638 time points for the two runs instead of 20,024.

At ss the same comparison does not converge as well. The kick deck of the ss run, rerun with 24 kicks, gave:

| Kicks at ss | ISF mean | ISF rms | 1/f³ corner | L(1 MHz) | jitter_oscillator_ps | jitter_ps |
|---|---|---|---|---|---|---|
| 24 (old schedule, CI run of 9b0f40a) | 0.179 | 0.820 | 560 kHz | −118.05 dBc/Hz | 0.2723 | 1.3586 |
| 24 | −0.088 | 0.879 | 532 kHz | −117.56 dBc/Hz | 0.2863 | 1.3615 |
| 16 | −0.061 | 0.897 | 618 kHz | −117.14 dBc/Hz | 0.3067 | 1.3659 |

Sixteen kicks read the oscillator's jitter 7.1 % above 24 at ss, and jitter_ps 0.3 % above. The largest gap between kick phases at ss is 0.049 of a cycle with 24 kicks and 0.069 with 16, against the 1/24 and 1/16 intended. Some drift is left there, and 16 kicks sample the ISF more coarsely. The row's figure stays within 0.3 %, but the oscillator's own term has not converged at 16 kicks at ss, so the bench keeps 24 kicks on the new schedule, at about a third more of the kick deck (some 1.5 CPU minutes a corner).

The pushing points share the kick runs' rig, start and code, so they now run at the head of the kick deck, with vdd_osc returned to nominal before the reference run. The pushing figure came out the same to every printed digit, and the bench saves one deck's setup.

## Attempts

| Attempt | What was run | Result | Kept |
|---|---|---|---|
| 1. Kick schedule at the simulated period, 16 kicks, pushing in the kick deck | bench at tt, ss and ff | pushing and kicks 2.65 CPU minutes at tt against 6.46 unchanged; see the figures below | the schedule and the merged pushing, yes; 16 kicks no, short of convergence at ss |
| 2. Looser Newton tolerances (vntol 10 µV, abstol 1 nA) | 10 ns of the loaded rig at tt | 5.7 % fewer iterations, frequency 51 kHz lower | no |
| 3. Bands interpolated in the band index (4 or 5 of the 8 bands run) | baseline band points at tt, ss and ff | up to 0.8 MHz and 2.3 % of Kvco off at the bands left out, because the bands do not step evenly | no |
| 4. Centre level left out of every band but the weight band (52 band points instead of 59) | baseline band and check points at tt, ss and ff | derivation error 0.64, 0.73 and 0.79 MHz, phase margin −0.07, −0.34 and −0.24 % (55.87° at ff), for about 0.4 CPU minutes | no |
| 5. 12 kicks, or 16 kicks 5 cycles apart | kick deck at tt | the oscillator's jitter +2.9 % or −1.5 % against 24 kicks | no |

Attempt 4 would move the tightest row, the phase margin at ff, toward its limit for a tenth of the band deck, and attempt 2 moves every frequency by more than the derivation check can tell apart.

## After the change

The table gives the runs with 16 kicks. The bench keeps 24, whose figures are the rows marked 24 in the tables above at tt and ss, and at ff jitter_oscillator 0.2532 and jitter_ps 1.4378.

CPU minutes from the bench's cpu_minutes line under `signoff sim`, each corner run alone on a machine with a load of about 5.

| Corner | CI run of 9b0f40a | Unchanged, here | Changed, here |
|---|---|---|---|
| tt | 13.72 | 17.22 | 11.39 |
| ss | 11.49 | | 9.78 |
| ff | 14.63 | | 13.72 |

| Part | tt | ss | ff |
|---|---|---|---|
| Calibration | 0.85 | 0.61 | 0.76 |
| Bands, weights and check | 5.55 | 4.14 | 6.28 |
| Pushing and kicks (CI run of 9b0f40a) | 2.65 (4.91) | 2.91 (4.11) | 2.98 (4.42) |
| Device noise | 0.10 | 0.10 | 0.52 |
| Kvco check and varactor charge | 1.25 | 1.22 | 1.52 |
| Pump and filter | 0.83 | 0.65 | 1.48 |

Every figure outside the phase-noise estimate came out the same to every printed digit at every corner: the tuning table, LSB weights, derivation check, preset, pushing, supply current, varactor load, phase margin, crossover, lock time, fractional spur and every jitter term but the oscillator's. The phase-noise figures moved:

| Figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| isf_dc | 0.322 | 0.040 | 0.179 | −0.061 | 0.391 | 0.123 |
| ISF rms | 0.857 | 0.907 | 0.820 | 0.897 | 0.925 | 0.895 |
| 1/f³ corner | 1418 kHz | 1244 kHz | 560 kHz | 618 kHz | 2304 kHz | 1200 kHz |
| L(1 MHz) (dBc/Hz) | −116.89 | −116.65 | −118.05 | −117.14 | −115.60 | −117.54 |
| jitter_oscillator_ps | 0.2932 | 0.2977 | 0.2723 | 0.3067 | 0.3388 | 0.2563 |
| jitter_ps | 1.43208 | 1.43301 | 1.35862 | 1.36594 | 1.45537 | 1.43839 |

The ff kick deck rerun with 24 kicks gave jitter_oscillator 0.2532 and jitter_ps 1.4378, so at ff the move is the schedule's and 16 kicks are within 1.2 % of 24. At ss 16 kicks add 7.1 % to the oscillator's term, as above. jitter_ps, which the jitter row reads, moved by +0.07 %, +0.54 % and −1.17 %.

The kick phases at ff still leave a gap of 0.107 of a cycle with 24 kicks, against 1/24, so the preset's derived frequency with the trapezoidal correction still misses the kick runs' period there. The preset's centre point of the check deck is measured at the same step through R3 and C3, and its frequency would place the kicks more closely at every corner.

## What is left

The bench stays over its 9 minutes at tt and ff: 11.4 and 13.7 here, against 9.8 at ss. With 24 kicks the bench gives back about 1.5 of the minutes saved at each corner. Placing the kicks from the measured centre point, and then checking 16 kicks against 24 at ss again, is the next step for the kick deck. The band deck is now half of it: 59 transients of 4.3 cycles each, plus about one retry in seven, and the check's 18 points. Each band has a curve of its own and the centre slope of the end bands sets the phase margin, so neither the bands nor the levels can be cut without moving the table. The calibration (16 ns at 6 ps) is shared with the osc, shift and loop benches. The varactor charge needs its up and down steps at three bands, and the first 1.5 ns of each run is spent before the step.

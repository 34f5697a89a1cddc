# Offset bench: CPU time and the zero crossing

The offset deck finds, at each held level (the control window's centre, 0.4 V and vdd - 0.4 V, and the pump's own calibration level), the divided clock's phase at which the net charge of a cycle into the filter is zero. The static-phase row runs it for ten mismatch samples at every corner, and the nominal rows run it once without mismatch.

fdiv comes from the main counter's output flop (the kit's dfxtp_2), clocked by po at seven periods a reference cycle and loaded as on the top, and the lock window loads up and dn. A first run of 5 ns measures the time from po's mid-supply crossing to fdiv's at the PFD pin, and every later run places po from it. Phases are measured at the pins, fdiv's mid-supply crossing minus the reference's, and every chord and zero is read on those measured phases.

## How the deck measures

Each run holds one phase from the operating point, so no run carries the memory of another phase. At each level:

- Runs 0 and 1 put the divided clock 80 ps ahead of and behind the reference and integrate the first cycle, which starts 3 ns before the reference's edge.
- If both charges have the same sign, the two runs are repeated at twice the phase, up to 1.28 ns, and past that the deck stops with an error. A healthy pump never needs this; a broken one (DN mirror halved, for example) still gets a figure, and so fails its row rather than voiding the run.
- Run 2 is placed at the zero of the chord between the two ends and integrates the second cycle.
- The zero is read on the chord from run 2 to the end whose charge has the opposite sign, so it is always bracketed by two runs.

The charge is the trapezoidal integral of the pump current (`integ()`), which is the rule of the simulator's own trapezoidal step. The step is set by the truncation error with reltol at 1e-4 and chgtol at 1 fC, and limited to 1 ns. The PFD's latches are held in their reset state while the operating point is solved (`.ic`).

| Figure | Meaning |
|---|---|
| offset_centre_ps, offset_low_ps, offset_high_ps, offset_calibration_ps | Zero crossing at each level, divided-clock edge minus reference edge at the pins |
| static_phase_ps | Largest magnitude of the four |
| calibration_level_v | The pump's calibration level, read at the operating point |
| flop_delay_ps | po's mid-supply crossing to fdiv's at the PFD pin |
| ref_rise_ps, fdiv_rise_ps | 10 to 90 % rise times at the PFD pins |
| charge_lead_fc, charge_lag_fc | Charge of the first cycle at the centre's span ends, 80 ps of lead and of lag |
| pump_gain_ua | Their difference over the measured phases between them |

The ends' first-cycle charge is within about 4 % of the settled one (3.3 % and 0.9 % at 80 ps of lead and lag, nominal tt, with fdiv from the counter's flop), and sometimes off by a common 0.25 fC (nominal tt at vdd - 0.4 V). That moves the chord's zero by up to 2 ps, but the final zero sees the far end's error only scaled by run 2's charge over the far end's, which is a few hundredths.

## What the old deck got wrong

The old deck ran three 60 ns transients at a 10 ps step limit, took a lead and a lag of 20 ps, and measured with `meas integ`. Four things were found while making it cheaper.

- `meas integ` switches to Simpson's rule wherever three steps are equal, which at a fixed 10 ps step is almost everywhere. On the pump's 100 uA spikes it gave 2.461 fC where the trapezoidal rule on the same points gave 2.398 fC (nominal tt, centre, lead). At ff the rule alone moved the zero at 0.4 V by 2.0 ps (nominal, -12.90 against -10.88 ps), 2.1 ps (sample 8) and 1.5 ps (sample 1). The earlier trials of device bypass and of a 100 ps limit with breakpoints changed the step pattern, and so the mix of the two rules, and we did not separate that part of their 2 to 4 ps.
- After the switch from lead to lag the charge settles over three cycles: -2.796, -2.890, -2.916, -2.912 fC (nominal tt, centre, 10 ps). The old deck read the second of them.
- With mismatch, the operating point latched UP, DN or both in 9 of the 30 sample runs of the baseline (tt samples 7 and 10, ss samples 2, 5, 8 and 9, ff samples 2, 4 and 10). The pump then runs until the first edge, and the amplifier on the dump node takes several cycles to recover. At ss sample 5, with both latched, the fourth cycle was still 0.05 fC from the settled charge. With the latches held at the operating point the second cycle is within 0.04 fC.
- At 20 ps the span did not bracket every zero, and the charge is not a straight line in the phase. For tt sample 1 at 0.4 V, the zero read on chords of 20, 40, 60 and 80 ps half-width is -31.02, -31.48, -32.25 and -33.19 ps, against -31.34 ps between the runs at -40 and -20 ps. A wide chord alone would have moved the figure by up to 2 ps, hence the third run.

## Attempts

Nominal tt, one level and one phase a run unless stated. Errors are against a 2 ps step limit. The CPU time was measured on a loaded machine, so iterations are the fairer count.

| Run | Iterations | Charge error (fC) | Zero error (ps) |
|---|---|---|---|
| 10 ps limit, defaults (old step), four runs | 26,401 | -0.04 to -0.01 | -0.19 to -0.21 |
| 100 ps limit, defaults, 60 ns | 3,154 | up to -7.5 | |
| 100 ps limit, chgtol 1e-16, 60 ns | 5,904 | -0.07 to +0.01 | |
| 1 ns limit, reltol 1e-4, chgtol 1e-15, four runs | 11,417 | -0.03 to -0.002 | -0.09 to -0.17 |
| 1 ns limit, reltol 1e-4, chgtol 1e-16, four runs | 17,635 | -0.02 to -0.01 | -0.06 to -0.08 |
| 1 ns limit, chgtol 1e-16, trtol 1, four runs | 15,345 | -0.03 to -0.01 | -0.10 to -0.16 |

The four runs are two phases (20 ps) at the centre and two (60 ps) at 0.4 V, each integrating the second cycle. The fourth row is the deck's step: it has the old step's accuracy with 43 % of its iterations.

The operating point needs about 600 iterations of gmin stepping, because direct Newton failed in 96 of the old deck's 99 operating points. `noopiter` goes straight to gmin stepping and saves about 100 of them, with the same charges to every printed digit.

## Accuracy

We checked the new deck's zeros against 2 ps runs placed on either side of them, each integrating a cycle after the operating point with the latches held.

| Case | Reference (ps) | New deck (ps) | Old deck (ps) |
|---|---|---|---|
| Nominal tt, vdd - 0.4 V | 5.50 | 5.35 | 4.82 |
| tt sample 6, 0.4 V | -13.07 | -12.78 | -11.67 |
| tt sample 7, centre | -18.32 | -18.36 | -15.95 |
| ff sample 8, 0.4 V | -9.28 | -9.40 | -12.50 |

We take 0.3 ps as the new deck's numerical noise. The old deck's errors of 1 to 3 ps come from the Simpson rule, the unsettled lag cycle and, at tt sample 7, UP latched at the operating point.

## Result

A sample now takes 18,000 to 21,000 iterations and about 3,900 steps, where the old deck took 56,000 iterations and 18,462 steps. Run one after the other on the same machine:

| Run | Old deck, CPU (s) | Old deck, iterations | New deck, CPU (s) | New deck, iterations |
|---|---|---|---|---|
| tt sample 1 | 50.7 | 55,981 | 15.0 | 18,331 |
| ff sample 1 | 49.6 | 56,326 | 19.1 | 20,522 |

The whole benches, in one signoff run a corner, against the CI run of the old deck:

| Bench | Corner | CI, old deck (CPU min) | This machine, new deck (CPU min) |
|---|---|---|---|
| offset, ten samples | tt | 9.3 | 2.2 |
| offset, ten samples | ss | 10.3 | 2.0 |
| offset, ten samples | ff | 11.6 | 3.8 |
| offset_nominal | tt | 1.05 | 0.23 |
| offset_nominal | ss | 1.10 | 0.23 |
| offset_nominal | ff | 1.42 | 0.33 |

With fdiv driven like the reference, a sample took 11 to 35 s, within the plan's 0.4 CPU-minutes. The load on the shared machine changed the CPU of one deck by a factor of two during this work, so the iteration counts are the figures to compare.

With the DN mirror halved (the fault pump_dn_mirror_half), the span widens to 320 or 640 ps and the nominal row fails at 285, 585 and 420 ps at tt, ss and ff. A first version stopped with an error when 80 ps did not bracket the zero; signoff reports such a row as an error, not a fail, and only a fail catches a fault, hence the widening.

## With fdiv from the counter's flop

Since fdiv comes from the extracted dfxtp_2, clocked by po every 1.43 ns, with the lock window on up and dn, a fourth level and the 5 ns delay run, the CI run of 49a6758 gave, in CPU minutes:

| Bench | tt | ss | ff |
|---|---|---|---|
| offset, ten samples | 7.01 | 5.99 | 7.18 |
| offset_nominal | 0.62 | 0.56 | 0.74 |

A sample now takes 0.6 to 0.75 CPU-minutes, over the plan's 0.4 (signoff/pending, offset_bench_time). A variant that clocked the flop by two po edges a reference cycle, around fdiv's edge only, ran in about 62 % of the CPU at tt but read the static phase 78 ps off, so it was not kept.

## Figures that moved

The static phase moved by more than 1 % in 24 of the 30 samples, and without mismatch at tt (+0.4 ps) and ff (-2.9 ps). The largest moves are at ff (-3.1 ps at sample 8, +2.2 ps at sample 1, -2.9 ps without mismatch), where the Simpson rule accounts for most of them, and where the zero of sample 1 at 0.4 V (-27.1 ps) was extrapolated from the 20 ps span. At tt sample 7 and ss sample 2 the centre moved by 2.4 and 4.5 ps, both samples whose operating point had a latched output. Every checked case moved toward the 2 ps reference (see Accuracy).

The pump gain is now the chord over 160 ps instead of 40 ps, and the charge a cycle bends over the wider span, so it reads 3 to 16 % lower (nominal tt 135.3 to 121.5 uA). At ss sample 2 it rose from 69.9 to 99.7 uA, because the latched DN of the old operating point had disturbed both of its charges.

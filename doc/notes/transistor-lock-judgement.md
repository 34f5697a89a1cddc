# Transistor bench: what `locked` judges

The transistor bench runs ten reference cycles of the whole top on transistors at N = 30, started in
lock with the divided clock 300 ps behind the reference. It runs at the code nearest 3.000 GHz, so
the lock voltage sits near the window's centre: code 32 at tt, 2.9953 GHz at the centre,
-105 MHz/V, lock voltage 0.853 V (47 mV under the centre).

`locked` reads 1 only when all four parts hold:

| Part | Figure | Passes when |
|---|---|---|
| Divided counts | count_errors | every divided cycle holds 30 tank cycles |
| Correction sign | sign | the top's tank runs faster than the idle rig against a lagging divided clock (+1) |
| Pump charge | charge_check, charge_worst_* | every cycle's charge lies within 30 % (or 3 fC) of the charge table at that cycle's error |
| Oscillator response | response_ratio | (f_top - f_idle) / (f_replay - f_idle) lies within 0.75 to 1.33 |

## Pump charge

A short deck of the same bench holds the PFD, the pump, the bias (with the output buffer's input
diode on iref_cml) and the loop filter, with vctrl held at the lock voltage and the pump's output
read through a 0 V source. The reference and the divided clock come through 50 ohm with 50 ps edges.
Each error runs for two reference cycles and the second is integrated, from 1 ns before its
reference edge to 1 ns before the next. The top is read from the drain currents of the pump's two
output switches, so the table is taken from them too. The deck checks them against the 0 V source
in every cycle (within 15 % or 3 fC), which holds their signs.

| Error (ps) | -100 | -30 | 0 | 100 | 200 | 250 | 300 | 350 | 400 |
|---|---|---|---|---|---|---|---|---|---|
| Charge at tt (fC) | 11.01 | 3.01 | -0.90 | -12.98 | -23.45 | -28.45 | -33.39 | -38.23 | -43.07 |

The top's own cycles are cut the same way and compared with the table at their measured errors. A
cycle whose error lies outside the table fails, because the pump was not measured there. In the top
at tt every cycle sinks about 8 % more than the table (-36.0 fC against -33.3 fC at 299 ps).

## Oscillator response

After the top's run the same oscillator runs twice on the loaded rig (the filter, the tank loads and
the top's wire loads on pump and vctrl), from the same start state and over the same time: idle,
and with the top's recorded pump current driven into the filter's pump node. Each frequency is the
mean over the top's first to last measured divided edge. The ratio uses no filter model and no
fitted slope, and the oscillator's start drift and start pull are the same in all three runs.

## Start state

The top and both rig runs start from one state, calibrated on the rig at the preset code with the
pump node held at the lock voltage and vctrl held through 1 kOhm for 240 ns (200 ns until the CI run
of db1a25e, doc/notes/transistor-start-state.md). Every node of the
oscillator instance is taken (tank, core, bank, decoder, varactor gate buses, park node and the
cells' internal nodes, 148 in all with the extracted cells), with vctrl, at the point just ahead of
the last rising zero crossing where the coil's own voltage is zero. At tt the idle run then drifts
by -0.036 MHz, 3 % of the replay's response. The fault runs marked "60 ns" below were taken with a
60 ns calibration and the tank at the zero crossing, whose idle drift was about half the replay's
response (see the note on the start state).

## Results at tt

All runs under `signoff sim`, extracted oscillator cells, 25 steps a tank cycle.

| Run | Counts | Sign | Worst charge cycle | Ratio | Idle drift | locked |
|---|---|---|---|---|---|---|
| Top as drawn | 30 in all ten | +1 | cycle 9: -33.3 fC against -30.5 fC at 270 ps (0.31 of the allowed) | 0.944 | 0.029 of the replay's | 1 |
| vctrl open at the varactors (fault) | 30 in all ten | +1 | cycle 9: -36.2 fC against -33.3 fC (0.28 of the allowed) | 0.253 | 0.029 | 0 |
| UP pair swapped at the pump (fault, 60 ns) | 30 in all ten | +1 | cycle 0: -859 fC against -33.3 fC at 299 ps; cycles 8 and 9 at -140 and -221 ps, outside the table | 0.993 | 0.026 | 0 |
| Varactors on the calibration level (fault, 60 ns) | 30 in all ten | -1 | cycle 0: -36.1 fC against -33.3 fC (0.28 of the allowed) | -3.15 | 0.44 | 0 |
| vctrl open at the varactors (fault, 60 ns) | 30 in all ten | +1 | cycle 0: -36.1 fC against -33.3 fC (0.28 of the allowed) | 0.490 | 0.46 | 0 |
| Top as drawn (60 ns) | 30 in all ten | +1 | cycle 8: -34.8 fC against -31.9 fC at 285 ps (0.30 of the allowed) | 0.961 | 0.47 | 1 |

In the drawn top the error fell from 299 to 265 ps. The tank ran 1.142 MHz faster than the idle
rig and the replay 1.210 MHz faster. With the UP pair swapped the
pump sank 9.0 pC and the error ran from +299 to -302 ps in ten cycles, while the counts, the sign and
the ratio (0.993) read right, so the charge check alone catches it. With the varactors on the
calibration level the filter moved as in the drawn top (replay 1.265 MHz faster than idle), but the
tank ran 3.99 MHz slower than idle and the error grew to 408.5 ps. With vctrl open at the varactors
the tank still ran 0.59 MHz faster than idle against 1.21 MHz for the replay, because the open node
relaxes from its start. With the 200 ns calibration the open node's offset fell to 0.31 MHz and the
ratio to 0.25. The UP-pair run also predates the 1 kOhm hold on vctrl in the calibration.

## CPU

CPU minutes of each step at tt (the drawn top's run with the 200 ns calibration, on a lightly loaded
machine; the 60 ns run on a busy machine took 28.0 in all, 16.7 of them in the top):

| Step | CPU minutes |
|---|---|
| Preset search and fit | 1.6 |
| Charge deck | 0.6 |
| Start state (200 ns) | 3.2 |
| Top, 121 ns | 8.0 |
| Idle rig run | 1.1 |
| Replay rig run | 1.1 |
| In all (cpu_minutes) | 15.6 |

The aim of 12 CPU minutes a corner is not met. The top's 9,400 steps are set by its simulated time,
and the calibration's 200 ns are what keeps the idle drift under a tenth.

## Ratio with the start offset taken out

At ff the bench's 60 ns version ran its top 0.66 MHz faster than the idle rig before the first
measured edge, and the 200 ns version 0.65 MHz, which put the ratio at 1.36 and 1.30 against the
1.33 edge. Each run's frequency is therefore taken as its change from before the first measured
edge to the measured cycles (`doc/notes/transistor-time-step.md`). Under `signoff sim` of the bench
with that change the drawn top at tt reads 0.884 (start offset 0.070 MHz) and the varactors on the
calibration level -2.70. The ss and ff records of the 200 ns version give 0.95 and 0.85 when
recomputed the same way.

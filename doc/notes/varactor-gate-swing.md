# Varactor bank: gate swing over the 1.8 V rating

## What failed

In the first cut the varactors' gates swung about 0.8 V either side of vss (coupling 1.99 pF, 2.6 times the varactors), while their wells sat on vctrl. At the high window edge the gate-to-well voltage reached 2.17 V at tt in our sweep rig, against the 1.95 V that a 1.8 V device may see across any terminal pair. The same curves were flat at the low end of the window, with the lowest slope over the centre plus or minus 0.31 V at 0.30 to 0.45 of the centre slope at tt, and 0.12 to 0.29 at ff (see the note on the phase margin at ff on the flat end of the tuning curve).

## Cause

The peak is the well potential plus the negative gate excursion. The review's route cuts the excursion with the coupling divider and keeps the buses at vss, but then the varactors must grow about five times to keep Kvco. In our trial of that route the extra fixed capacitance pulled code 32 down to 2.73 GHz, and the transition stays where the pfet_01v8 threshold puts it, above the window centre and higher still when cold. A bias on the gate bus relieves the stress but moves the transition up by the same amount (P4).

## Fix

The varactors are now pfet_01v8_lvt, whose C-V knee with the gates at 0 V lies about 0.25 V below the window centre. The gate buses are held at gbias (about 0.14 vdd, 0.25 V at tt) from a tap of the park divider. The bias brings the knee back to the centre and lifts the gates' negative peak by the same 0.25 V, so the coupling only has to cut the gate swing to about 0.6 of the tank's single-ended amplitude. The varactors grow by about 1.1 times in all instead of five, and the capacitance that the bank adds to the tank stays close to the first cut's.

| Part | First cut | Now |
|---|---|---|
| Main pair MV1, MV2 | pfet_01v8 89/0.5 | pfet_01v8_lvt 86.4/0.5, 18 fingers |
| Band units t1 to t7 | 14.0, 11.7, 12.4, 15.0, 12.4, 12.9, 14.7 | 17.3, 14.5, 15.4, 18.7, 15.4, 16.0, 19.2 (4 fingers, L 0.5) |
| Coupling CCp, CCn | 4 x 15.7 x 15.7 MIM, 1.99 pF | 2 x 13.5 x 13.5 MIM, 0.75 pF |
| Gate bias | RGp, RGn to vss | RGp, RGn to gbias |
| Divider | RP1, RP2 10.5 | RP1 10.5, RP2 7.3, RP3 2.2 (gbias between RP2 and RP3) |
| Complement of the unit lines | kit inverter | MPk 2/0.15, MNk 1/0.15 |

Note that the benches must start the gate buses at gbias (see the note on the gate buses started at 0 V in the sweep).

## Results

Schematic oscillator with the first-cut core and cap bank, loaded by its next stages, vctrl through R3 and C3, on the sweep of the model bench (seven levels, gate buses started at gbias). The codes in use follow the project's definition and come from a sweep of every code around them. "Sampled" means codes 0, 8, ..., 56 and 63. The gate-to-well peak is the largest of vctrl or a unit node less gp or gn over 3 ns, at codes 0 and 63 and both window edges.

| Corner | Gate-to-well peak (V) | Codes in use | Kvco at centre (MHz/V) | Spread of Kvco | Lowest slope over centre +- 0.31 V, codes in use | Same, sampled codes |
|---|---|---|---|---|---|---|
| tt | 1.73 | 31 to 42 | -102.4 | 6.3 % | 0.60 | 0.52 to 0.67 |
| ss | 1.60 | 23 to 32 | -89.8 | 5.7 % | 0.44 | 0.34 to 0.58 |
| ff | 1.82 | 39 to 52 | -108.2 | 4.0 % | 0.57 | 0.54 to 0.64 |

With the drawn bank's extracted netlist (capacitance only) in place of its schematic, the rest of the oscillator still from schematics:

| Corner | Codes in use | Kvco at centre (MHz/V) | Spread of Kvco | Lowest slope, codes in use |
|---|---|---|---|---|
| tt | 30 to 41 | -98.1 | 6.2 % | 0.59 |
| ss | 21 to 31 | -84.7 | 6.1 % | 0.45 |
| ff | 37 to 51 | -104.8 | 4.1 % | 0.56 |

Every other terminal pair of the bank's 1.8 V devices stays at or below vdd, because the switches and the complement inverters swing between the rails and the wells sit at vctrl or park. The gate rises at most 0.60 V above the well (ff, low window edge).

| Figure | First cut | Now |
|---|---|---|
| Load on vctrl, band 0 to band 7 (pF) | 0.24 to 1.5 over the corners | 0.45 to 0.79 tt, 0.46 to 0.84 ss, 0.47 to 0.82 ff |
| Range at the window centre, code 63 to code 0 (GHz), tt | 2.665 to 3.594 | 2.683 to 3.639 |
| Same, ss | 2.530 to 3.505 | 2.545 to 3.544 |
| Same, ff | 2.791 to 3.648 | 2.809 to 3.689 |

The load is the charge step of the model bench at the middle code of each band. The first cut's tt range comes from the same rig, and its ss and ff ranges from the model bench's last runs. The range moved up by 15 to 45 MHz, about one to three codes. A unit node settles to within 20 mV of its new level about 1 ns after its band line switches (tt, vctrl at 1.3 V, tank driven at 3 GHz).

While this work ran, the core (lvt PMOS pair) and the cap bank (off nodes at 5/12 vdd) were replaced in the project. With those committed cells and this bank unchanged (schematics, same rig):

| Corner | Codes in use | Kvco at centre (MHz/V) | Spread of Kvco | Lowest slope, codes in use | Same, sampled codes |
|---|---|---|---|---|---|
| tt | 24 to 35 | -100.2 | 5.7 % | 0.58 | 0.48 to 0.60 |
| ss | 17 to 25 | -89.2 | 5.4 % | 0.38 | 0.25 to 0.57 |
| ff | 31 to 42 | -104.0 | 7.2 % | 0.53 | 0.48 to 0.60 |

The gate-to-well peak at ff is then 1.80 V. At ss the new core swings less (1.52 V differential against 1.69 V), which narrows the curve further. Kvco now rises by about 10 % from code 0 to code 56 at tt and ff, so the band units can be trimmed by a few percent once the cap bank is final.

The spread over the codes in use is set mostly by the three binary LSBs of the cap bank. Within one band Kvco falls by about 9 % as their seven steps lower the frequency by 3.6 %, and the band units only restore it at the next band, so the spread cannot fall much below 4.5 % with compensation at band steps. Kvco also moves with the corner, from -90 MHz/V at ss to -108 MHz/V at ff, because at ss the gates swing less and the knee sits below the window centre.

## What we tried

| Trial (tt unless noted) | Result |
|---|---|
| pfet_01v8 five times larger, 1.99 pF coupling, gates at vss (gate swing 0.54 of the tank's) | Kvco -239 MHz/V, code 32 at 2.73 GHz at the window centre, lowest slope 0.52 to 0.56 of centre. Far too much fixed capacitance to keep the range, not pursued |
| pfet_01v8_lvt, gates at 0.43 V, 1.0 pF coupling | Slope peak at about 1.2 V, low end 0.42 to 0.48 of centre |
| pfet_01v8_lvt, gates at 0.60 V | Peak beyond 1.3 V, low end 0.09 to 0.18 |
| pfet_01v8_lvt, gates at 0.25 V, gate swing 0.53 of the tank's | Centred but narrow, 0.35 to 0.59 |
| As above, gate swing 0.62 of the tank's | 0.58 to 0.68 and Kvco -114 MHz/V, after which every device was scaled by 0.88 |
| Main pair and units split into halves on two gate buses at gbias -0.094 V and +0.094 V, at ss | Lowest slope 0.39 to 0.60 against 0.33 to 0.58 for one bus, Kvco 4 % lower. The lower bus would give up about 0.1 V of the stress margin at ff, so it was not adopted |

At ss the curve stays narrow and its knee lies about 0.08 V below the window centre (lower lvt threshold when hot, smaller swing at 1.71 V), so the high end of the span falls under the 55 % aim. A gbias that tracks the lvt threshold (for example a diode-connected pfet_01v8_lvt below the park node) would hold the knee at the centre across temperature, but it would also change the fixed-code drift that the calibration level is designed to track, so we left it to that design.

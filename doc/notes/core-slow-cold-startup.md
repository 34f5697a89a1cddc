# Core: start-up margin when slow and cold

At the slow corner with 1.71 V but at -40 C, code 63 with vctrl at the upper window edge (1.31 V) gave a small-signal loop gain of only 1.70 against the 3 required. Without a tail the two gate-source voltages share the supply. At that crossing the operating point of the core alone at its common mode (0.715 V) shows a pfet_01v8 threshold of 0.91 V and an nfet_01v8_lvt threshold of 0.68 V, so the thresholds take 1.59 of the 1.71 V and each side carries only 0.47 mA. A wider NMOS pair only pulls the common mode down and takes the overdrive from the PMOS, which is why it helped so little in the first trials.

We moved the PMOS pair to pfet_01v8_lvt at its shortest length (0.35 um) and rebalanced the widths: PMOS 100/0.35 in 20 fingers, NMOS 120/0.15 lvt in 24 fingers. At the crossing the PMOS threshold falls to 0.58 V, the balanced current rises to 1.85 mA a side and the loop gain to 3.7. The longer PMOS adds gate capacitance, so the slow corner at 125 C, where mobility limits gm, now sets the margin (3.3). Narrower pairs that kept the first cut's capacitance gave only 2.7 to 3.0 there, so the width stays.

| Figure | First cut | New, schematic | New, extracted |
|---|---|---|---|
| Loop gain, ss, -40 C, 1.71 V, code 63, vctrl 1.31 V | 1.70 | 3.69 | 3.71 |
| Loop gain, ss, 125 C, 1.71 V, code 63, vctrl 1.31 V | 3.29 | 3.28 | 3.31 |
| Loop gain, tt, code 63, vctrl 1.40 V | 4.86 | 5.39 | 5.49 |
| Loop gain, ff, -40 C, 1.89 V, code 63, vctrl 1.49 V | 7.19 | 8.24 | 8.47 |
| Core current, tt, code 32, vctrl 0.90 V (mA) | 6.36 | 6.62 | 6.90 |
| Differential swing, tt, code 32 (V peak) | 1.88 | 1.78 | 1.80 |
| Pushing, tt, code 32, vdd_osc 1.75 to 1.85 V (MHz/V) | -191 | -163 | -165 |
| Core capacitance across the tank at start-up (fF) | 237 | 307 | 376 |
| Frequency, tt, code 32, vctrl 0.90 V (GHz) | 3.003 | 2.923 | 2.849 |
| Range, tt, code 63 at 1.40 V to code 0 at 0.40 V (GHz) | 2.60 to 3.58 | 2.55 to 3.45 | 2.50 to 3.33 |

The extra capacitance moves the whole tuning range down. About 70 fF across the tank comes from the devices and about 70 fF from the drawn core's own wiring, which no netlist carried before. Code 32 then sits at 2.85 GHz at tt instead of 3.00 GHz. The 2.92 to 3.06 GHz band is still covered, and the fixed MIM pair in cap_bank (about 340 fF across the tank) has room to give back the roughly 155 fF needed to centre it again.

All figures come from a private ngspice deck that uses the first cut's start-up probe (an AC current into the tank, and a copy of the core held at the tank's common mode). It runs the oscillator with the bank, decoder and varactor netlists as committed before this change, 15 fF and 25 fF of next-stage load on each side, the coil's pi model and a separate supply for the core so that its current can be read. "Extracted" uses the Magic extraction of the drawn core (capacitance only). The first cut's pushing figure of -160 MHz/V came from a different run. This deck gives -191 MHz/V for it.

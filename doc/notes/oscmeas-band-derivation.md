# Oscillator measurement: tuning curves from bands and LSB weights

The model bench measured every one of the 64 codes at seven control levels, 448 transient points of the extracted tank and its loads. It ran them as eight ngspice processes side by side, which put 24 runs on 8 cores under `signoff -j 8`, and it still cost 24 to 36 CPU minutes a corner ("Design review of the architecture", finding S11). The bench now measures the bank's structure, derives each code's curve from the tank equation and runs every deck one after another.

## Derivation

The three MSBs drive the thermometer decoder, which switches eight-unit capacitors and a varactor segment together, so each band has a tuning curve of its own. The three LSBs switch binary-weighted MIM units and nothing else. Within a band a code's tank is therefore the band's tank plus or minus whole LSB units, and with f = 1/(2π√(LC))

    1/f² = 1/f_band(vctrl)² + (2π)² L · Σ (bit − bit of the band's code) · C_unit

at every vctrl. The coil's inductance only scales the weights into farads for the printout (lsb0_ff to lsb2_ff, 11.0, 23.4 and 48.1 fF at tt).

| Measured | Codes | Levels | Points |
|---|---|---|---|
| Band curves | 8·band + 4, every band | all seven | 56 |
| LSB weights | 37, 38 and 32, one unit each from 36 | centre | 3 |
| Check | 0, 63, the preset, the code in use furthest from its band's code, then 31, 32, 16 or 47 until there are six | centre and ±0.155 V | 18 |

The band's code sits in the middle of its LSB range, so no code lies more than four units from a measured curve. Each band's curve is a cubic spline of 1/f² against the point's mean vctrl, and each LSB point is compared with its band's curve at its own mean vctrl. A weight that does not lower the frequency fails the bench.

The check compares every directly measured point with the derived curve at the point's mean vctrl, and the slope of the parabola through the three points on both sides. The bench prints derivation_error_mhz and derivation_kvco_error_pct and fails above 2 MHz or 3 %.

| Corner | Frequency | Kvco |
|---|---|---|
| tt | 0.56 MHz | 1.0 % |
| ss | 0.73 MHz | 0.51 % |
| ff | 0.74 MHz | 0.76 % |

Against the full 448-point sweep at tt, all 64 codes, the derived table is within 0.66 MHz at every level and within 2.1 % in the centre slope and in the least and greatest slopes over the fit span. The largest slope differences are at the codes with every LSB off (8, 16, 24, 32, 40), which lie four units from their band's code.

## Point decks

A point deck runs a list of (code, level) points in one ngspice process. Each point's time step and stop time come from the frequency it is expected at, which is either given (the check codes, from the derivation) or follows the previous point at the same level, scaled by the last step between codes. A level met for the first time starts from the previous point's frequency and corrected precharge. A point is run again, three runs at most, while it lands over 1 % from its expected frequency or over 10 mV from its level. The band deck ran 69 transients for its 59 points at tt, and the check deck 20 for 18.

The 10 mV matters. The frequency at a given mean vctrl still depends on how far the pump node had to move, and with 25 mV allowed the band-0 points came out up to 0.5 MHz off the curve of a run that had held them closer. That alone raised the check's largest Kvco difference from 0.6 % to 2.2 %.

## Phase-noise kicks

The kick runs are the largest remaining cost. We reread the 24-kick runs at tt with each kick's shift taken earlier than just before the next kick:

| Shift read within | L(1 MHz) | ISF rms | ISF dc |
|---|---|---|---|
| 8 cycles (as run) | −116.88 dBc/Hz | 0.858 | 0.323 |
| 6 cycles | −116.94 dBc/Hz | 0.853 | 0.317 |
| 5 cycles | −117.04 dBc/Hz | 0.846 | 0.311 |

That looked safe, but with the kicks actually 5 cycles apart the ISF dc fell to 0.251 and jitter_oscillator from 0.293 to 0.264 ps. A kick's slow tail, through the gate buses that relax over 10 to 20 ns, is still running when the next kick comes, which a reread of the 8-cycle runs cannot show. Twelve kicks instead of 24 moved the ISF dc by 15 %. Both were dropped, and the kicks stay 8 cycles apart.

The ISF dc also moves by about 3 % when the preset frequency, which places the kicks, moves by 50 kHz (0.331 with the measured 2.99313 GHz, 0.322 with the derived 2.99318 GHz at tt). That is the estimate's own scatter.

## Cost

CPU minutes of the model bench at tt under `signoff sim` on a machine shared with other work. The two runs saw different loads, and the decks that did not change (kicks and varactor charge) cost 1.6 times as much in the first, so the last column scales the first by that.

| Part | Before | After | Before, scaled |
|---|---|---|---|
| Calibration | 0.9 | 0.6 | 0.6 |
| Tuning (448-point sweep, or bands and check) | 38.3 | 4.9 | 24 |
| Pushing | 0.3 | 0.2 | 0.2 |
| Kicks | 8.0 | 4.2 | 5.1 |
| Device noise | 0.05 | 0.05 | 0.05 |
| Kvco check and varactor charge | 4.5 | 3.6 | 2.8 |
| Pump and filter | 0.7 | 0.9 | 0.5 |
| Whole bench (user and system time of signoff sim) | 52.6 | 15.4 | 33 |

Under the same load the whole bench took 14.5 CPU minutes at ss and 17.8 at ff, with 14.6 and 18.3 minutes of wall time. The bench is still about twice its 8-minute target at this load. What is left is the kicks, the varactor charge runs (16 runs of 14 cycles after a 1.5 ns start) and the band deck, in about equal parts. The model's figures move by less than 0.3 % for a 10 % change in the varactor load, so a shorter charge window or fewer bands charged are the next cuts. Either changes what varactor_farad means (the load at the R3-C3 pole, band by band), and the loop bench shares the deck.

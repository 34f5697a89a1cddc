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

## Second cut

Two changes leave every model figure where it was at every corner. The transient decks (bands, check, pushing, kicks, Kvco check and varactor charge, and the pump's pulse deck) run with KLU, and the varactor load is charged at three bands instead of eight. The calibration deck is shared with the osc, shift and loop benches and is left as it was. The .noise decks keep the default sparse solver, because KLU breaks .noise.

On a 15 ns run of the loaded rig at ff, KLU took 29.8 s of CPU against 33.6 s with the sparse solver, and every zero crossing agreed to 0.01 fs.

### Varactor load

The load is charged at bands 0 and 7 and at the preset's band, and at band 4 as well when the preset lies in band 0 or 7. The ideal deck then runs 6 or 8 charge steps instead of 16. Each band adds one thermometer segment to vctrl, so the bands in between are interpolated linearly in the band index. varactor_farad is still the load at the R3-C3 pole (the charge over 12 cycles after a ±25 mV step), measured at the preset's band and both ends and interpolated elsewhere. The loop bench charges its own band directly.

The model reads the load at the noise code, which is the preset, and at the phase-margin code, which was 7 at tt and ff and 63 at ss. Both lie in bands that are charged. We checked this on the first cut's tables, where all eight bands were charged:

| Load change | Largest figure move |
|---|---|
| Bands 1 to 3 and 5 to 6 interpolated from 0, 4 and 7 (tt, ff) or 0, 3 and 7 (ss) | none above 10⁻⁵ |
| Bands 0, 3 and 7 only at tt and ff (preset's band interpolated) | jitter_mash 0.09 % (tt), 0.24 % (ff) |
| Every load 10 % higher | jitter_mash −0.9 % (−0.8 % ss, −1.0 % ff), jitter_supply +0.3 %, jitter_oscillator +0.24 %, phase margin −0.13 % (−0.22 % ss), jitter −0.25 % (−0.37 % ff) |

jitter_mash is the figure most sensitive to the load, close to 1 % for 10 %. The interpolated bands differ from the charged ones by up to 3.5 % at tt and ss and by up to 10 % at ff. Most of that is the scatter of the charge estimate, because at ff band 2 read 7.9 % under the straight line through all eight bands.

### Cuts weighed and not made

- Kicks. The reference run cannot be replaced by a fit. Its crossings depart from a quadratic in the cycle count by 20 to 145 fs rms after 10 to 60 cycles, while a kick moves the phase by about 0.3 ps, so the reference is simulated in full.
- Charge window. Eight cycles instead of 12 would save about a fifth of the remaining ideal deck (0.2 minutes), but it would catch less of the gate buses' relaxation and change varactor_farad. Starting the step at 0.75 ns instead of 1.5 ns would save about a tenth.
- Time step. The kick and charge runs stay at 50 steps a cycle. The kick runs measure a phase, for which the tool notes ask for 200 steps a cycle, so they are already at the coarse end.
- Band deck retries. The band deck ran 69 transients for 59 points and the check deck 20 for 18. Seven of the ten retries in the band deck are the first band's levels, each met first with the calibration's or the previous level's precharge and landing 11 to 62 mV from its level. The precharge needed runs from 31 mV at the lowest level through 81 mV to 12 mV at the highest. A better first guess for each level would save about a tenth of the band deck.
- Settle cycles. The point deck settles for half a cycle already. Its 0.8-cycle margin lets a first try come in 8 % under its expected frequency and still find its last crossing. At 0.6 cycle that falls to 3 %, for 5 % of the tuning time.
- Pump static deck. About 5.8 s of its 10 s on a quiet machine is loading the models. Its .noise runs cannot use KLU, and splitting its four rigs over three decks would load the models three times.


### Cost after the second cut

CPU minutes at tt under `signoff sim`, the first cut's parts read from each ngspice process and the second cut's from the bench's own per-part lines. The two runs overlapped on a machine with a load of 5 to 8, and the calibration deck, which did not change, took 0.59 and 1.04 minutes in them. A part's CPU time can therefore move by nearly a factor of two with the load alone, and only the whole-bench figures below compare like with like.

| Part | First cut | Second cut |
|---|---|---|
| Calibration | 0.59 | 1.04 |
| Bands, weights and check | 6.61 | 4.91 |
| Pushing | 0.42 | 0.26 |
| Kicks | 6.30 | 4.39 |
| Device noise | 0.15 | 0.11 |
| Kvco check and varactor charge | 4.42 | 1.28 |
| Pump and filter | 0.89 | 1.09 |
| Whole bench (cpu_minutes) | 19.69 | 13.27 |

| Corner | First cut, CPU | Second cut, CPU | Second cut, wall |
|---|---|---|---|
| tt | 19.7 | 13.3 | 13.6 |
| ss | 14.5 | 10.4 | 10.6 |
| ff | 17.8 | 13.0 | 13.1 |

The ss and ff runs of the first cut are those of the section above, at a load of about 12, and the second cut ran them side by side at a load of 4 to 10. No figure of the model moved at any corner, jitter terms, lock time and fractional spur included. At tt the only printed value that moved is kvco_r3c3_shift_pct, from −3.804 to −3.774 %, which is one unit in the last digit that the deck echoes for each Kvco point's frequency.

The bench is still over its 8-minute target on a loaded machine. The kicks and the band deck are now most of it, and neither can be cut further without moving the ISF or the derivation.

## Kick schedule

The kick runs above placed their kicks at the expected period, while a run at 50 steps a cycle oscillates 0.13 % slow. The 24 kicks therefore spanned only 0.71 of the cycle at tt, and the part they covered changed with the count and the spacing, which accounts for most of the 15 and 22 % moves of the ISF's mean in the section on phase-noise kicks. With the kicks placed at the simulated period the ISF's mean is 0.045 at tt, and 16 kicks 8 cycles apart agree with 24 within 0.3 % in the ISF's rms, the 1/f³ corner and jitter_oscillator at tt, but read jitter_oscillator 7.1 % high at ss, so the bench keeps 24. Kicks 5 cycles apart still lower jitter_oscillator by 1.5 %, so the spacing stays at 8 cycles. The runs and the bench's CPU are in "Model bench: CPU time".

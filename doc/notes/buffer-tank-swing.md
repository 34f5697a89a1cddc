# Buffer bench: the tank's own swing at codes 0 and 63

The buffer bench drove the buffer at 0.59 V peak differential, while the extracted oscillator on the loaded rig swings 1.4 to 2.1 V. The bench now drives the buffer at the swing that the osc bench measured at each corner at both ends of the code range, and its duty_pct is the duty cycle farthest from 50 % of clk_out and clk_outb at either swing.

The swings come from the osc bench of the CI run of 9b0f40a, which records the extracted oscillator (vco_core, cap_bank and varactor_bank extracted, capacitance only) at codes 0 and 63 at both edges of the vctrl window. We took the peak of |v(tp) − v(tn)| after each run's settling time, the larger of the two edges at code 0 and the smaller at code 63, so the two drives bracket every swing the bench saw.

| Corner | Code 0, low edge (V) | Code 0, high edge (V) | Code 63, low edge (V) | Code 63, high edge (V) | Drive, code 0 / 63 (V) |
|---|---|---|---|---|---|
| tt | 1.897 | 1.892 | 1.733 | 1.721 | 1.897 / 1.721 |
| ss | 1.724 | 1.714 | 1.448 | 1.433 | 1.724 / 1.433 |
| ff | 2.060 | 2.057 | 1.951 | 1.942 | 2.060 / 1.942 |

The deck recognises its corner from the supply, the temperature and the kit's nfet_01v8 threshold shift, and fails a run at any other combination, because no swing was measured there. The drive stays at 3 GHz.

## Settling at the larger swing

At 0.59 V the duty cycle settled by 4 ns. At the real swing it keeps moving for about 12 ns, because the mean input of each self-biased first inverter settles through its 21 kohm feedback resistor with a time constant near 3 ns. The old 4 to 9 ns window therefore read the duty cycle low.

| Run (schematic, nominal) | clk_out (%) | clk_outb (%) |
|---|---|---|
| tt, 1.90 V, window 4 to 9 ns | 49.43 | 49.41 |
| tt, 1.90 V, four cycles from 20 ns | 49.77 | 49.72 |
| ff, 2.06 V, four cycles from 2.7 ns | 46.18 | 46.42 |
| ff, 2.06 V, four cycles from 10 ns | 46.99 | 47.02 |
| ff, 2.06 V, four cycles from 18.7 ns | 47.02 | 47.06 |

The review's nominal figure of 46.64 % at ff was read from a window where the duty cycle was still settling. Settled, ff sits near 47.0 % at both codes.

## What we tried

| Attempt | Result |
|---|---|
| Largest step 10 ps and 16.7 ps instead of 6.67 ps | duty cycle at tt moved by −0.07 % and −0.25 %, so 6.67 ps stays |
| 2 kohm or 1 kohm switched across the first inverters' feedback resistors for the first 1.5 to 2 ns | 4.6 % off after the release, settling with the same 3 ns, because the extra path changed the inverters' waveforms |
| KLU | no measurable change in CPU (4.0 to 4.3 s either way on this machine) |
| Tank envelope at twice its value for the first 0.62 ns | the tank reaches 98 % of its swing in two cycles instead of 4 ns |

The bench keeps the doubled envelope for the first 0.62 ns. It then drives code 0's swing until cycle 32 and code 63's after it, in one transient of 14.7 ns, and reads four cycles (one whole period of the serializer's data) from cycle 28 and from cycle 40. Each window must hold exactly 8 edges of each output and see its own swing within 3 %, and must lie inside the run. The measured swing is printed as tank_swing_code0_v and tank_swing_code63_v, and each output's duty cycle at each swing is printed beside duty_pct.

Against runs of 36 ns that read the same windows after 18 ns and 33 ns, the short run reads the duty cycle low by at most 0.09 % (tt, code 0), 0.08 % (ss) and 0.05 % (ff). At ff, where the duty cycle is below 50 %, the error points away from 50 %.

## Results

Schematic buffer loaded by the serializer, nominal and ten fixed-seed mismatch samples.

| Corner | Nominal clk_out, code 0 / 63 (%) | Nominal clk_outb, code 0 / 63 (%) | Samples, all four (%) | duty_pct, samples (%) |
|---|---|---|---|---|
| tt | 49.67 / 49.69 | 49.63 / 49.65 | 49.20 to 50.21 | 49.20 to 50.21 |
| ss | 50.32 / 50.24 | 50.33 / 50.21 | 49.56 to 50.99 | 49.56 to 50.99 |
| ff | 46.94 / 46.99 | 46.96 / 46.98 | 46.62 to 47.43 | 46.62 to 47.24 |

The row's limits of 45 to 55 % hold, the least margin being 1.62 % at ff (sample 2, clk_outb at code 0). At 0.59 V the least was 2.58 %. The two codes differ by less than 0.1 % at every corner, and the larger part of the loss at ff comes from the swing itself.

A sample costs 5.0 to 6.1 s of CPU at tt and ss and 5.8 to 7.2 s at ff on the shared machine (the 9 ns run at 0.59 V cost 4.3 s there, and 2.0 to 4.1 s in the CI run of 9b0f40a).

We checked the judgement once on scratch copies of the buffer's netlist at tt. With the pmos of clk_outb's driver at 4 um instead of 16 um, clk_out read 49.78 % and clk_outb 37.04 %, and duty_pct was 37.04 %, outside the row. With clk_outb's driver disconnected, the run failed with "clk_outb did not toggle at 3 GHz in the window from cycle 28". A 25 fF capacitor on clk_outb, doubling the serializer's clock load, moved clk_outb by 0.02 % only.

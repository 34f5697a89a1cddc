# Buffer bench: ideal drive and ideal bias

The buffer bench drove tp and tn from two ideal sines through 190 ohm each and sank iref_cml with an ideal 50 uA source. The bias cell delivers 50.1, 53.0 and 51.0 uA at tt, ss and ff, and with mismatch its own spread moves the buffer's tail current from sample to sample, which the ideal source hid. A resistive source also has none of the tank's selectivity, so the buffer's kickback at the harmonics reached its own inputs unfiltered.

The bench now takes iref_cml from the bias cell (on its own supply, so that supply_ma stays the buffer's) and drives the inputs from a model of the tank:

- the coil's model (2 nH with 3.77 ohm, Q 10 at 3 GHz, and its oxide and substrate estimate),
- 2.77 pF from each side to ground, which tunes the coil, the buffer's input and the coil's oxide to 3.00 GHz,
- a 3 GHz sine current across the tank of 0.6 V / 355 ohm, the tank's parallel resistance, in place of the core,
- 10 kohm from each side to vdd/2, which sets the common mode that the buffer's coupling capacitors block.

The buffer then sees the tank's impedance at every frequency. The swing printed as tank_swing_v is 0.590 V peak differential at every corner and sample, the low end of the tank's range as before. It starts from zero, and the amplitude is within 1.2 % of its final value at 4 ns, where the duty-cycle window begins.

Ten fixed-seed mismatch samples, schematic buffer loaded by the serializer:

| Corner | Duty cycle before (%) | Duty cycle after (%) | Sigma before / after (%) | supply_ma after (mA) |
|---|---|---|---|---|
| tt | 49.35 to 49.97 | 49.26 to 50.15 | 0.22 / 0.29 | 2.23 to 2.43 |
| ss | 49.44 to 50.15 | 49.28 to 50.44 | 0.26 / 0.38 | 2.28 to 2.46 |
| ff | 47.62 to 48.19 | 47.58 to 48.20 | 0.22 / 0.21 | 2.39 to 2.58 |

The duty cycle of single samples moved by up to 1.5 % of its value and its spread grew at tt and ss, because each sample now has its own tail current. supply_ma moved by up to 6 % per sample for the same reason (sigma 0.03 mA before, 0.07 mA after), and input_cap_ff by up to 1.3 %. The row's limits of 45 to 55 % hold with the same margin as before, the least being 2.6 % at ff.

The bench needs the bias cell in its list of cells. It costs 30 to 39 s of CPU for the ten samples at each corner.

# Temperature-tracking calibration level

At a fixed code the oscillator's frequency falls by 38 MHz at tt and 56 MHz at ss from -40 to 125 C. The band search held vctrl at the ladder's centre tap (VDD/2) in hold 1, so a code chosen cold had only half the window left when hot, which is not enough at ss. The level held in hold 1 now tracks temperature instead. It is high when cold and low when hot, with about -3.5 mV/C (the ss drift at a Kvco of about -100 MHz/V), and it passes VDD/2 near 40 C.

## Choice

We considered two ways:

- A calibration level that tracks temperature, taken from junction voltages. It changes only what the amplifier holds in hold 1, and the loop, the window edges and the tuning curves stay as they are.
- A threshold-tracking bias on the varactor gate buses. Any gate-bus bias shifts the whole C-V curve, so the tuning centre and the Kvco seen at the window centre would move with it (design review P4).

We chose the first, because it is contained in the pump and leaves the oscillator's tuning curves alone.

## Circuit

MP50 (2/5 of the pump's PMOS unit on pbias, about 4.4 uA at tt) feeds two stacked vertical pnp junctions. Q1 (32 devices of pnp_05v5_W3p40L3p40) carries the emitter current, and its base current runs Q2 (8 devices). A divider of two res_high_po_0p35 (R50 about 120 kOhm, R51 about 480 kOhm, ratio 0.80) across the stack gives vcal, which replaces the centre tap at the hold 1 gate. The centre tap v9 is left in the ladder unused, so the edges stay at 4/17 of VDD from each rail.

The slope comes from the junctions alone. At about 100 nA a device, Veb falls by about 2.1 mV/C, steeper than at microamps, and the two junctions divided by 0.80 give -3.5 mV/C and about 0.90 V at 40 C. The current comes from the V/R reference, so it moves with VDD/R only, which shifts each Veb by a few millivolts. Both resistors are of one type and width, so the ratio holds at every corner.

Note that the level is not a share of VDD. The line VDD/2 - 3.5 mV/C x (T - 40 C) moves by 45 mV over the supply's +-5 %, and the level does not, so it sits up to 45 mV above the line at ss (1.71 V) and up to 46 mV below it at ff (1.89 V). The divider ratio is set to split this error evenly. Making the level follow VDD/2 as well would need a temperature-independent voltage to subtract, which the IP does not have. Where vdd_osc moves with vdd, the error runs the right way for the oscillator's supply pushing, which raises the frequency at low supply.

When hold 1 selects vcal, the amplifier's input (about 0.85 pF) is charged from its earlier level through the divider. The first version ran at 2.6 uA with half the junctions and a 1.8 pF MIM capacitor on vcal, and vcal took about 2 us to come back within 5 mV of its level. We raised the current to 4.4 uA, doubled the junctions and the divider's conductance, and removed the capacitor, so vcal now recovers in about 0.5 us.

The held pump node (filter as load) settles within 5 mV in 7.10 us at tt, against 7.06 us with vcal forced by an ideal source in a short deck outside CI and 6.49 us with the old centre tap. The difference from the centre tap comes from the level itself (0.96 V at 25 C instead of 0.90 V), since the forced source shows it too, and the generator adds about 40 ns.

The generator adds about 4.4 uA to the pump's supply at tt and draws nothing with pd high, because pbias is then pulled to vdd.

## Results

Pump bench (benches/pump.sp), schematic, one run a corner with signoff sim. The level at -40, 40 and 125 C is taken from op runs in the same deck, with the temperature set between them (`option temp`). At ss and ff one of them repeats the corner's own temperature, and it agrees within about 0.1 mV with the level read in the transient run at that corner (0.5863 V at ss, 1.1889 V at ff).

| Corner | -40 C (V) | 40 C (V) | 125 C (V) | At corner (V) | Slope (mV/C) | Worst off the line (mV) |
|---|---|---|---|---|---|---|
| tt, 1.80 V, 25 C | 1.1831 | 0.9071 | 0.5940 | 0.9604 | -3.57 | -8.5 |
| ss, 1.71 V, 125 C | 1.1764 | 0.9000 | 0.5862 | 0.5863 | -3.58 | +45.0 |
| ff, 1.89 V, -40 C | 1.1888 | 0.9134 | 0.6011 | 1.1889 | -3.56 | -46.4 |

The level stays 0.52 V or more from each rail at every corner and temperature, which leaves the search's 10.6 MHz error (about 0.1 V) inside the window. The closest is 0.534 V below VDD at ss and -40 C. With mismatch (20 samples at tt, calibration deck outside CI) the level at 25 C has a sigma of 3.7 mV, and those at -40 and 125 C have 4.2 mV and 3.3 mV.

The held pump node in hold 1 is within 3 mV of vcal at every corner (the amplifier's offset), and it settles within 5 mV in 7.1 us at tt, 8.4 us at ss and 5.5 us at ff. The new branch leaves the pump's other figures alone. At tt Icp, up/down match, amplifier offset, hold edges and Icp x R2 move by less than 0.005 percentage points or 0.01 mV against the old schematic, and the pump's supply rises from 433.5 uA to 438.0 uA at tt (355.6 uA at ss, 546.3 uA at ff).

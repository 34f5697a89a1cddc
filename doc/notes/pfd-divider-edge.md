# PFD: the divider's slow edge

Each PFD input is now a skewed inverter, an lvt NMOS of 3.5/0.15 against an SVT PMOS of 0.65/0.15, in place of the kit's inv_1. On a rising edge it trips well below mid-supply, so a slow edge reaches the latch earlier than a balanced gate would let it, by about what the slow edge costs in the gates behind it. Both inputs have the same stage.

## The fault

The offset bench drove fdiv like the reference, from a 100 ps source through 50 ohm. In the top fdiv is the output of the main counter's dfxtp_2, loaded by 22 fF of wiring, the PFD and the logic's clock input. Its edge takes 228, 274 and 207 ps from 10 to 90 % at tt, ss and ff, against the reference's 80 ps. With that drive in the bench (commit fa2484a), the PFD and pump balanced with fdiv 32, 52 and 22 ps early at the window's centre, static_phase read 81.96 ps at ss (sample 9, at the calibration level) and static_phase_nominal 39.8, 62.5 and 26.7 ps.

A run at the balance point at tt shows where the time goes. From the pin to the input inverter's output the divider side took 57 ps against the reference side's 39 ps, and the nand2 after it another 10 ps more, because the inverter's output edge is as slow as its input. From the latch on, the two sides match.

## Attempts

Each row is the offset deck that signoff wrote for commit fa2484a (schematic, kit cells extracted, no mismatch), run by hand with the PFD's input stages replaced. The figure is the worst of the window's centre, both edges and the calibration level.

| Input stage on both sides | tt (ps) | ss (ps) | ff (ps) |
|---|---|---|---|
| Kit inv_1 (before) | 39.8 | 62.5 | 26.7 |
| NMOS 2/0.15 against an hvt PMOS of 0.65/0.15 | 22.9 | 33.1 | 15.1 |
| NMOS 4/0.15 against an hvt PMOS of 0.84/0.15 | 16.9 | 32.0 | 9.1 |
| lvt NMOS 2/0.15, hvt PMOS 0.65/0.15 | 10.5 | 26.4 | 12.8 |
| lvt NMOS 3/0.15, hvt PMOS 0.65/0.15 | 7.1 | 21.0 | 18.6 |
| lvt NMOS 3.5/0.15, SVT PMOS 0.65/0.15 (chosen) | 8.1 | 19.7 | 19.4 |
| lvt NMOS 4/0.15, hvt PMOS 0.65/0.15 | 10.6 | 17.0 | 21.7 |
| lvt NMOS 6/0.35, SVT PMOS 0.65/0.15 | 11.1 | 17.3 | 27.3 |
| Differential pair against a mid-supply divider, kit resistor loads, five-transistor comparator and inv_1 | 20.6 | 32.0 | 17.2 |
| The same with ideal resistors, tail sources and reference | 16.4 | 25.9 | 14.4 |

The PMOS's type and width move the figures by less than 1 ps. A stronger or lower-threshold NMOS helps at ss and hurts at ff, so the lvt 3.5/0.15 sits where the two meet. A different stage on each side (the reference side weaker or stronger than the divider side) only moved the same trade to other figures.

The differential stage is the one whose balance hardly moves with the edge (below). With 1.3 fF more on the reference side's output it gave 9.4, 12.6 and 10.2 ps, but with mismatch at ss its worst of nine was 69.7 ps, against 37.9 ps of ten for the chosen stage, and the tenth stopped the deck with no fdiv edge in its first window. The comparator's slow output edge turns every offset in it into delay. By estimate it also draws about 0.16 mA. We did not draw it.

## How the balance moves with the divider's edge

The offset at the window's centre, with the fdiv wiring at 10, 22 and 40 fF (hand runs of the same deck):

| Stage | tt | ss | ff |
|---|---|---|---|
| Kit inv_1 | -0.13 ps/ps | -0.15 ps/ps | -0.07 ps/ps |
| Chosen | +0.08 ps/ps | +0.04 ps/ps | +0.12 ps/ps |
| Ideal differential stage | -0.03 ps/ps | -0.04 ps/ps | -0.01 ps/ps |

The chosen stage compensates the counter's flop at its own load rather than being blind to the edge. At ff it moves as much as the old stage did, the other way.

## Result

signoff sim of the chosen stage: static_phase_nominal 8.12, 19.78 and 19.50 ps at tt, ss and ff, and static_phase 28.9, 37.9 and 35.8 ps worst of ten samples. The nominal row holds by 0.2 ps at ss and 0.5 ps at ff, both at the calibration level. At equal fast edges the pump's own offset runs from -9.8 ps at the ss calibration level (0.59 V) to +8.9 ps at the ff one (1.19 V), and the calibration level moves with the corner, so that spread of the pump and the stage's own spread across corners add. Taking the pump's level dependence out is what would give the nominal row margin.

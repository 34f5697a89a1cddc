# Core: start-up gain with extracted resistance

The project extracts capacitance only, and on that netlist the drawn core keeps a start-up loop gain of 3.31 at ss and 125 C (code 63, vctrl 1.31 V). With Magic's resistance extraction as well, the same run gives 2.77, and 3.07 at the slow-cold crossing. We shorted one group of the extracted resistors at a time to find where the loss sits:

| Resistors shorted | Loop gain, ss, 125 C |
|---|---|
| None | 2.77 |
| Source and drain strips of each finger | 3.12 |
| Gate poly and its contacts | 2.93 |
| Trunks, buses, bars and vias | 2.86 |
| All (capacitance only) | 3.31 |

The strips carry most of it, but the extraction lumps each strip at one point, which overstates a strip contacted along its whole length. The gate part is real: the kit's cell contacts each 5 um NMOS finger at one end only, because the 0.48 um pitch leaves no room for pads at both ends. The routing that was drawn here costs about 0.1. We widened the trunks to 1 um and doubled the cuts on every drain and source strip, which brought the port-to-drain resistance from 3.0 to 1.9 ohm on each side (all terminals in parallel, strips included).

We also tried fingers of 2.5 um in two rows per pair (four pieces per device, common centroid in both directions), which should have cut the gate and strip resistance. It added about 12 fF of wiring to each side and 17 fF between tp and tn, and gave 3.15 at ss and 125 C with capacitance only and still 2.77 with resistance, so the single row of 5 um fingers stays. The margin at the hot slow corner therefore rests on the capacitance-only extraction and stays open.

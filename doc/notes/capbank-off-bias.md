# Capacitor bank: off-switch overstress

In the first cut an off unit took its node bias from the kit inverter on its bank line, so both nodes sat at vdd with the switch gate at 0 V. The nodes swing about 1 V either side of their bias, so the off switch saw 2.75 V from node to body at tt and 2.93 V at ff, against the 1.95 V that the 1.8 V devices are rated for. The design review had already found that a 1.0 V bias still peaks at 2.01 V at ff.

We now bias the off nodes from a fixed reference inside the cell. Each unit has its own inverter, an lvt pfet from vref and an nfet to vlow, driving the two bias resistors. Both levels are taps of one res_high_po divider of vdd (twelve equal segments, vref at 5/12 and vlow at 1/12), decoupled by MIM. Off, the nodes sit at vref (0.75 V at tt, 0.79 V at ff) and swing from about 0 V to 1.8 V. On, they sit at vlow (0.15 V at tt).

- The on level is not 0 V because the nodes of an on unit follow the tank's common-mode ripple at twice the carrier, about 0.13 V at ff. With the nodes at 0 V, gate to node reached 2.03 V at ff in the first cut.
- The pull-up is an lvt pfet, now 4/0.35. A standard pfet with its source at 0.76 V has only 0.76 V of gate drive and lifted a 300 fF node to just 0.04 V in 200 ns at ss and -40 C. A 1/0.35 lvt device reached 97 % of vref in 100 ns there, and the 4 um width was chosen later for settling.
- The bias resistors are one 50 um resistor a side (about 51 kohm) instead of 100 um in parallel per LSB.
- The divider is of 5/2.85 segments (about 210 uA), so that the taps recover quickly after a band change (see capbank-band-settling.md).
- A line decap was needed as well (see capbank-line-ripple.md), and the switches were widened from 6 to 7 um per LSB (see capbank-on-loss.md).

## Results

Largest voltage between any two terminals of a 1.8 V device in the bank over the last 5 ns of a 16 ns run of the whole oscillator (coil, core, decoder, varactors, with the divider buffer, prescaler and output buffer as loads) from full swing, vctrl from an ideal source. Schematic, with the other cells' netlists held fixed for all runs.

| Corner | Code 0, vctrl 0.40 V / VDD - 0.40 V | Code 63, vctrl 0.40 V / VDD - 0.40 V | First cut, code 0 / 63, window centre |
|---|---|---|---|
| tt | 1.660 / 1.679 V | 1.817 / 1.818 V | 2.751 / 1.928 V |
| ss | 1.533 / 1.524 V | 1.718 / 1.717 V | 2.550 / 1.824 V |
| ff | 1.790 / 1.819 V | 1.916 / 1.919 V | 2.928 / 2.027 V |

The worst pair is now the gate of an on switch to vss at ff, 1.92 V at every code with a thermometer unit on (1.921 V at codes 31 to 33). With every unit off the worst is node to gate of an off switch, 1.82 V at ff. The lowest unit node is -0.04 V (ss, code 0), so no junction conducts and the off switch has 0.04 V of gate drive at most. The extracted bank gives the same worst figure at ff (1.921 V, code 63 at the high edge).

Range at the window centre, same runs:

| Corner | Code 63 | Code 0 | First cut, code 63 / code 0 |
|---|---|---|---|
| tt | 2.612 GHz | 3.443 GHz | 2.614 / 3.465 GHz |
| ss | 2.489 GHz | 3.357 GHz | 2.491 / 3.383 GHz |
| ff | 2.724 GHz | 3.491 GHz | 2.729 / 3.510 GHz |

The step from code 31 to 32 and from 32 to 33 is 13.1 and 12.2 MHz at tt (2.94 GHz), 13.7 and 12.6 MHz at ss (2.82 GHz), and 11.9 and 11.4 MHz at ff (3.03 GHz). These ranges are lower than the 2.60 to 3.59 GHz of the first cut at tt, because the core in these runs is the revised one with the lvt PMOS pair. Code 32 sits at 2.94 GHz at tt, so CF1 and CF2 will be trimmed once the core and the extraction are settled.

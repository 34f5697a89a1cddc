# Core: device voltage at the fast corner

In the cross-coupled pairs the gate-drain voltage of every device is the full differential swing. A core without a tail swings slightly beyond its own supply (by about 9 % here), so at ff (1.89 V, -40 C) the swing reaches 2.06 V at code 0 and 2.00 V at code 32, which is up to 0.11 V over the 1.95 V rating. The NMOS drain-source voltage also reaches 2.03 V at code 0. At tt the largest voltage across any core device is 1.90 V and at ss it is 1.76 V (1.77 V at -40 C), all at code 0. The first cut reached 2.10 V at ff.

The core cannot fix this on its own. A thick-oxide pair would carry the swing but with several times the capacitance, and a series resistor or switch would become the tail that the topology leaves out. The supply must come down instead. On the extracted core at ff, code 0, a vdd_osc of 1.80 V gives 1.95 V of swing, 1.78 V gives 1.93 V and 1.75 V gives 1.89 V. A regulated vdd_osc held at about 1.75 V would therefore clear the rating and would also remove most of the supply pushing. The cost is at the slow corner, where every 0.1 V below 1.71 V comes straight off the start-up overdrive. This stays open until the supply of the oscillator domain is decided.

Figures are from the private oscillator deck described in the note on start-up margin when slow and cold, over 20 ns, with the largest value taken over every terminal pair of the four core devices after the first 6 ns.

## Attempts

We made four attempts on the core at ff, each with the osc bench under `signoff sim` with a private configuration that simulates the core from a changed copy of its netlist (schematic core, extracted bank and varactors) while the CI ran on the same machine. The same bench on the unchanged schematic core gives 2.048 V at ff (2.057 V on the extracted core).

| Attempt | Change | Largest voltage at ff | Where |
|---|---|---|---|
| 1 | 15 ohm between vdd_osc and the PMOS sources, bodies on vdd_osc | 1.966 V | PMOS drain to gate, code 0 |
| 2 | 25 ohm, bodies on vdd_osc | 1.959 V | PMOS drain to body, code 0 |
| 3 | Both pairs at 75 % of their width, no resistor | 1.996 V | PMOS drain to gate, code 0 |
| 4 | 25 ohm, PMOS bodies on the resistor's node | 1.944 V | PMOS drain to gate, code 0 |

Shrinking the pairs barely helps, because the core stays voltage-limited at ff. A series resistor works as a soft current limit that the ff corner feels most, but with the bodies on vdd_osc the drain-to-body junction takes over at about 1.96 V. Attempt 4 is the only one under 1.95 V, by 6 mV on the schematic core, and the extraction added about 9 mV at ff before. It also drops the start-up gain at ff from 9.0 to 7.5, and at ss from 3.53 to 3.05 (4.03 to 3.44 when cold), against the row's 3, with the same bench at ss. The row stays open: attempt 4 leaves 6 mV at ff and 0.05 of start-up gain at ss, it has not been drawn or extracted, and a resistor in the core's supply changes the core's topology, which is for the next review of the plan together with a lower vdd_osc.

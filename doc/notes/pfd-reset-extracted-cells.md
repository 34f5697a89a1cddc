# PFD reset pulse with the kit cells extracted

Once every kit cell was simulated from its own layout (capacitance only), the PFD's reset line of a nand4 and four inv_1 gave 335, 442 and 267 ps at tt, ss and ff, against the row's 150 to 400 ps. The plain netlists had given 253, 329 and 206 ps. Every gate in the path is about a third slower with its junctions and wiring, and the static offset at ss rose from 11.0 to 20.3 ps with the longer overlap, just past its 20 ps.

Two inverters alone gave 227, 297 and 181 ps, but the pump's charge against phase error then steepened sharply near lock (chord over 160 ps 284 uA at tt against 113 uA), because its switches, driven by the extracted output inverters, no longer settle within the overlap. The pulse that the pump needs lies close to the row's top at ss. Stronger output inverters (inv_4) made it worse (chord 187 uA and offset 26.0 ps at ss), since the switches' charge per edge grows with the edge rate.

The reset line is now the nand4, two inv_1 and the gate of a 1.4 um by 0.5 um nfet (about 6 fF) on the node between them. The gate width trades the pulse at ss against the pump's linearity near lock, which sets the settling run's agreement with the model at ff:

| nfet width | Reset pulse at ss | Chord at ss | Slope near lock against DC at ff | Model against settling run at ff |
|---|---|---|---|---|
| none | 297 ps | 265 uA | | |
| 0.6 um | 342 ps | 136 uA | | |
| 1.0 um | 367 ps | 110 uA | 1.369 | 21.4 % (limit 20 %) |
| 1.4 um | 390 ps | 100 uA | 1.254 | 18.4 % |
| 2.0 um | 421 ps | 93 uA | | |

With the 1.4 um gate the pfd, offset_nominal, lock-window, pump, spur and bandwidth benches at tt, ss and ff (`signoff sim` on commit a6fd8f6 with the new width, schematic PFD and pump, kit cells extracted) gave:

| Figure | tt | ss | ff |
|---|---|---|---|
| Reset pulse | 297 ps | 390 ps | 239 ps |
| Static offset, no mismatch | 13.0 ps | 14.7 ps | 12.1 ps |
| Pump chord over 160 ps | 122.7 uA | 100.0 uA | 150.5 uA |
| Pump slope near lock against DC current | 1.255 | 1.224 | 1.254 |
| Crossover at the code nearest 3.00 GHz | 578.5 kHz | 519.8 kHz | 623.3 kHz |
| Lock window, late and early | 1.01 ns | 1.37 ns | 0.77 ns |

The reset pulse at ss is 10 ps under its limit. A pulse that tracks the pump's switching time instead of the gates' delay would leave more room at both ends.

# PFD reset pulse with the kit cells extracted

Once every kit cell was simulated from its own layout (capacitance only), the PFD's reset line of a nand4 and four inv_1 gave 335, 442 and 267 ps at tt, ss and ff, against the row's 150 to 400 ps. The plain netlists had given 253, 329 and 206 ps. Every gate in the path is about a third slower with its junctions and wiring, and the static offset at ss rose from 11.0 to 20.3 ps with the longer overlap, just past its 20 ps.

Two inverters alone gave 227, 297 and 181 ps, but the pump's charge against phase error then steepened sharply near lock (chord over 160 ps 284 uA at tt against 113 uA), because its steering cells, extracted as well, no longer settle within the overlap. The pulse that the pump needs lies close to the row's top at ss.

The reset line is now the nand4, two inv_1 and the gate of a 1 um by 0.5 um nfet (about 4 fF) on the node between them. The pfd, offset_nominal, lock-window, pump, spur and bandwidth benches at tt, ss and ff (`signoff sim`, schematic PFD and pump) gave:

| Figure | tt | ss | ff |
|---|---|---|---|
| Reset pulse | 280 ps | 367 ps | 224 ps |
| Static offset, no mismatch | 12.7 ps | 14.7 ps | 11.7 ps |
| Pump chord over 160 ps | 132.6 uA | 110.2 uA | 160.4 uA |
| Pump slope near lock against DC current | 1.375 | 1.333 | 1.369 |
| Crossover at the code nearest 3.00 GHz | 629.7 kHz | 562.1 kHz | 676.8 kHz |
| Lock window, late and early | 1.01 ns | 1.39 ns | 0.77 ns |

A gate twice as wide gave 421 ps at ss, and 0.6 um gave a chord of 136 uA at ss. The crossover at ff is now 3 % under its 700 kHz limit (9.5 % before), since the slope near lock is about 9 % steeper than with the plain netlists.

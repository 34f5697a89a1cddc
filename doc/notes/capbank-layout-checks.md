# Capacitor bank: first layout checks

The first pass of the bank's layout script failed both checks.

- DRC: the unit MIMs were stacked at a 4.04 um row pitch so that their met3 bottom plates abut. That leaves the capm tops only 0.40 um apart, against 0.84 um (capm.2a). The rows are now 4.5 um apart and the bottom plates are joined by a met3 fill.
- DRC: the met3 landing that joins each line decap's top plates to its line sat 0.7 um from the decap's own bottom plate. Magic asks 1.34 um from a MIM to unrelated met3 (capm.11) and the KLayout deck 1.2 um (capm.2b_a). The landing now sits 1.5 um above the plate.
- DRC: the spare gate contacts of the inverter devices were left as bare 0.29 x 0.23 um met1 pads, under the 0.083 um^2 minimum area. Each is now extended to about 0.1 um^2. Lone via1s on 0.3 um wide met1 also needed a 0.6 um met1 landing (via.5a).
- LVS: the met4 stub that joins the top plates of a line decap was drawn from the row nearest the line only, so every other row of the decap floated. The stub now spans every row of its column.

After these changes the cell is clean in the KLayout deck and in Magic's full rules, and it matches its schematic netlist.

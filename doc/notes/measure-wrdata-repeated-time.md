# wrdata reader: a breakpoint's time written twice

`make loop` (the transistor bench standalone at tt, schematic netlists and the combined model
library) stopped in its charge deck with "charge.txt line 12189: time does not increase". ngspice
had written the time 156.995 ns twice, at a corner of the divided clock's PWL, with slightly
different node voltages in the two rows. The same deck under `signoff sim` at tt, ss and ff never
did this, so it depends on the step sequence.

The reader now keeps only the last row of a repeated time, which is the solution ngspice accepted,
and still fails on a time that goes back. `tests/test_measure.py` plants a repeated time in the
single-scale case and checks that the later row is the one kept.

# Transistor run: the first divided edge moved between the two runs

The transistor run finds the first divided edge in an alignment run with the pump off, then places
the reference 300 ps ahead of it. In the first version the measured run started with a phase error of
-26 ps instead of +300 ps, and the correction's sign came out wrong. The first divided edge had moved
by about one oscillator period (330 ps) between the two runs: the clearing reference edge fell in the
divider's first cycle, while its latches were still settling from the operating point, and the
different time steps there changed the first count.

The alignment run now has no reference at all, and the measured run takes its first edge one divided
cycle later (after 15 ns). The clearing edge falls 2 ns after the edge before it. The bench fails if
the first edge of the measured run is more than 20 ps from the alignment run's. The rerun started at
+299 ps. The correction is now read on vctrl, which holds still with the pump off, times the
oscillator's slope at the preset code: the oscillator's own frequency also drifts for tens of
nanoseconds after its start, by more than the pump moves it in ten cycles.

A later `make loop` failed because the divider's first edge came at 15.5 ns with none before it,
which the 15 ns rule did not allow for. The first edge depends on the operating point, which moves
with the preset vctrl. The bench now holds the PFD's latches cleared at the operating point and
keeps the pump enabled from the start, so it needs no clearing edge, and it takes the first divided
edge after 2 ns.

# Benches: a measurement window past the end of its run

An integrating `meas` (avg, integ, rms) whose window runs past the end of the transient returns a value with no error. A window that ends late is clipped to the last time point, and one that starts after the end gives 0 with only "from = nan" or a "from" later than "to" in the log. A `find ... at=` or `when` past the end fails and keeps its previous value, and a vector slice past its end is clipped with no more than a warning. In the offset bench such a window once returned 0 for one cycle's charge, which pinned that level's offset at exactly -20 or +20 ps (half the span between the two phases), and nothing in the log looked wrong.

Every bench now checks its windows against its run:

- Each deck compares the last time point of each transient with the end of the last window it reads (a `meas` window, a sample index or a vector slice). If the run ends first, the deck prints a line beginning with "Error:" and quits with exit code 1. signoff voids a run on either, so the row has no value at that corner and fails. In the offset bench the windows are set once as variables that both the `meas` lines and the check use.
- The command benches go through finish_deck, which reads each measurement's from, to, at and td in the deck it wrote and compares them with the analysis before it. A bound may be a number, a `set` variable, a value printed in the log or the result of an earlier measurement of the same run. A bound that cannot be resolved fails the deck unless the measurement is a crossing that did not fail. The log is also searched for a window reported with nan or with from after to, for "out of interval" and for a clipped slice.

The filter bench runs only single-point AC analyses and reads each at its own frequency, so it has no window to check.

The case decks window_inside.sp and window_past_end.sp (a 1 kohm, 1 pF RC charged by a 1 V clock) hold the same check. The first gives 986 fC over a 5 ns window inside a 40 ns run. The second runs only 22 ns, and without its check ngspice would return 852 fC for the same window.

# Transistor run: the second divided edge foretold one tank cycle late

The transistor run no longer has an alignment run. It pauses at the first divided edge, puts a
clearing reference edge 40 ps after it, pauses again 9 ns later and places the reference 300 ps
ahead of the second divided edge, which it foretells from the tank's own rising edges: the last one
before the first divided edge, and the 20th and 26th after it, extrapolated to the 30th.

The first run at tt started at -34 ps instead of +300 ps, so the bench stopped. The divided cycle
held 30 tank cycles as it should, but the foretold edge came one tank period (333 ps) late. The
tank edges were counted with `meas ... rise=N from=` starting 1 ps before the last edge, and ngspice
does not count a crossing inside the time step that contains `from`, so every count was one edge
further on. The window now starts 100 ps after that edge, a third of a period, so the count starts
with the next one.

# Transistor bench: the divided clock slipped 50 ps a cycle at 25 steps

The whole top now runs at 25 steps a tank cycle (13.3 ps) instead of 50. The preset code and the
lock voltage come from the oscillator rig at 50 steps a cycle, where trap makes the tank slow by
about 0.13 %. At 25 steps it is slow by about 0.5 %, so the top ran at 2.9856 GHz where the preset
asked for 3.000 GHz.

In the first run at tt the divided clock took 30 of those longer cycles, about 10.05 ns, against the
reference's 10 ns. The phase error grew from +299 to +738 ps over the ten cycles although the counts
were right and the pump sank more charge every cycle (-36 to -79 fC). The loop's own correction was
small beside the slip, and from the third cycle on the errors lay outside the pump's charge table
(-100 to +400 ps), so the charge check failed.

The reference now runs at the divided clock's own period at the start: 30 times the tank period that
the run measures between its 20th and 26th tank edges after the first divided edge, the same edges
that foretell the second divided edge. The step's frequency error then scales the reference with the
tank, and the run starts in lock at 300 ps as intended. The bench prints the period it used
(reference_period_ns) and stops if it lies more than 2 % from 10 ns.

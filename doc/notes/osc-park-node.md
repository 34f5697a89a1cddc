# Oscillator: park node after start-up

With a 93 kohm divider the park node of the inactive varactor units fell from 0.90 V to about 0.62 V as the oscillation started and needed about 20 ns to recover. The parked varactors are nonlinear, so a full swing on their gates moves charge off their common node, and the divider then recharges about 1 pF of varactor. We dropped the divider to about 10 kohm a side (90 uA), which brings the recovery within a few ns. Note that vctrl takes the same charge from the active units, which the loop filter absorbs.

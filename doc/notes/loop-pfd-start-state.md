# Transistor run: the PFD and divider wake in any state

The first transistor run pumped vctrl from 1.04 V to 1.17 V in the 20 ns before the first divided
edge, with the reference held low. The operating point had left the PFD's DOWN latch set, because
the divider's output starts high and the latches are bistable with both inputs quiet. A nodeset on
UP and DOWN, and an initial condition on the latch nodes, did not hold once the run started.

The run now starts with the pump disabled (pump_en low, as after the logic's reset), places one
reference edge 5 ns before the first divided edge to clear a pending DOWN, and enables the pump at
the first measured reference edge. The first UP pulse is then the preset phase error whatever state
the PFD woke in. The alignment run that finds the first divided edge has the same circuit and inputs
up to that point, so the edge falls at the same time in both.

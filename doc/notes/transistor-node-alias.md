# Transistor bench: tying a pin to a node inside another cell

The fault that puts the varactors on the calibration level needs the oscillator's vctrl pin on node
vcal, which lies inside the charge pump and is no port of it. ngspice names a node inside an
instance by the instance path and the node name (xtop.xpump.vcal once the top is flattened). A node
written as xpump.vcal in the parent subcircuit is flattened to the same name, and ngspice 45 joins
the two. So the fault changes one line of the analog top and leaves the pump's schematic alone.

We proved it with a short deck: a child with a 1 kOhm / 1 kOhm divider from 2 V on an internal node
(inner), and a parent that loads `xchild.inner` through 1 MOhm to a port with 1 MOhm to ground.

| Node | Value |
|---|---|
| xparent.xchild.inner | 0.99975 V (1.0 V unloaded, less the 2 MOhm load through 500 ohm) |
| port | 0.49988 V, half of the inner node |

The port follows the internal node and loads it, and the operating point lists no separate node
of that name, so the two are one node.

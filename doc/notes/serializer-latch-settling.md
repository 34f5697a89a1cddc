# Serializer: latch output still settling when the mux selects it

Each latch ahead of the mux has half a clock period, from the edge that opens it to the edge that selects it, to pass its bit and settle. In the first arrangement both inputs were sampled on the falling edge of clk, and the lone latch on d1 was open while the data changed. At ss its output crossed 112 ps after the rising edge, only 55 ps before the falling edge that selected it. Sampling on the rising edge fixed the order of events but not the delay: the slave on d1, with 0.84 um pass gates driving the gate of a 4/1.5 um inverter, crossed 145 ps after it opened, 21 ps before the mux selected it. The crossings of dout then spread over 45 ps. These runs used a transistor netlist written for sizing, at ss (1.71 V, 125 °C).

The cause is the latch's own delay against the 167 ps half period at ss. We made these changes:

- Both inputs are sampled on the rising edge of clk. d0 takes the lone latch, open while clk is low, and d1 the latch pair, so data launched on the rising edge reach the lone latch while it is closed.
- d0 passes an inverter first, so both paths end in the same latch and mx carries true data.
- The last latch on each path has 2.5/2.5 um pass gates, and the stage ahead of it (the d0 inverter or the master's inverter) is 4/1.5 um to drive them.

The serializer now needs each data edge to keep clear of a window before the rising edge of clk. A sweep of the data edges on a 20 ps grid (serializer bench, signoff sim, schematic) gave bit errors or an eye margin under 50 ps only for edges from about 130 to 50 ps before that edge at ss, 100 to 40 ps at tt and 70 to 50 ps at ff. Data launched by flip-flops on clk arrive after the edge, and the bench places them 30 ps (ss) to 90 ps (ff) after it.

# Serializer: narrow eye at ss from slow mux edges

The first cut had latches with 0.84 um pass gates and 0.84/1.68 um inverters, mux pass gates of 1.5/1.5 um and one 2/4.5 um output inverter. Run as a transistor netlist written for sizing, behind the out_buffer schematic, it sent every bit through correctly but left an eye margin of only 39 ps at ss (59 ps at tt, 68 ps at ff). At ss, dout rose 79 to 118 ps after the clock edge that selected its bit and fell 140 to 154 ps after it. The mux node was charged by small latch inverters through narrow pass gates and then had to drive a large output inverter, so its edges were slow, and rising and falling edges took different times.

We made three changes:

- The latch ahead of each mux input now ends in a 6/2 um inverter.
- The mux pass gates are 2.5 um nmos and 4 um pmos, so that a rising input passes about as fast as a falling one.
- The output is two inverters, 2.7/1.2 um and 7.5/2.5 um, with their ratios trimmed at ss. Before the trim, falling crossings of dout came 14 ps early and a lone high bit lost another 9 ps.

The serializer bench now gives eye margins of 81.0, 76.6 and 79.8 ps at tt, ss and ff (signoff sim, schematic), of the 83.3 ps that half a UI allows. At ss every crossing of dout lies within 7 ps of the mean crossing phase.

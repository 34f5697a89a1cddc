# Oscillator: sweep time

The sweep of 64 codes at five control voltages takes 25 to 27 minutes a corner on one thread (22 to 25 minutes of CPU), against the 5 minutes that the CPU budget gives the oscillator bench. A point costs about 4.2 s of CPU for 10 ns at 6 ps steps, and about 110 of the 150 transistors in the netlist are the static decoder, complement inverters and transmission gates, which ngspice evaluates at every step all the same. We shortened each point from 15 ns to 10 ns by starting at full swing with every bias node at its DC value (see osc-start-condition.md), which leaves a 4 ns settling time and 12 periods to measure. The remaining gap is not closed.

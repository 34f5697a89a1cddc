# Capacitor bank: bank lines above vdd

With the off nodes moved to vref, the worst stress moved to the on switches. At ff and code 63 the thermometer lines swung from 1.81 to 1.99 V, so gate to vss reached 1.99 V. The nodes of an on unit follow the tank's common-mode ripple at twice the carrier, and the switch's channel couples it into the gate. The decoder output is a kit gate whose pull-up cannot hold the line against that current at 5.5 GHz.

We added a MIM decap on each bank line inside the unit, one 3.64 um unit per LSB from the line to vss. It is about twice the switch's gate capacitance, and the gate to vss figure at ff fell to 1.92 V (scratch run of the whole oscillator, code 63 at both window edges, schematic). The b lines get the same decap, since the logic that drives them in the chip is no stronger than the decoder. Each thermometer line now carries about 0.23 pF of decap besides the switch gates. With a kit gate's output resistance of a few kohm its edges take about a nanosecond (an estimate), which is harmless during a band search.

# Varactor bank: gate buses started at 0 V in the sweep

The first trial with the gate buses biased above vss showed almost no shift of the tuning curve for 0.2 V of bias. The sweep of the model bench starts every point from `.ic` values that put gp and gn at the coupling ratio times the tank's offset, that is near 0 V, because the first cut held the buses at vss. The buses reach their DC level only through the 19 kohm bias resistors and about 1.3 pF of coupling and varactor capacitance, a time constant of about 25 ns, while each sweep point lasts under 2 ns. Every point therefore ran with the gates near 0 V whatever the bias.

Our scratch sweeps now add the DC level of gbias, taken from an operating point of the bank alone, to the gate buses' initial conditions. With the bias at 0.43 V the peak of the slope then moved from 0.67 V to about 1.2 V of vctrl, as expected.

The model bench and the osc bench now leave the gate buses to the operating point in their calibration run, which puts them at gbias, measure the buses' mean over that run, and start every later point from that mean plus the coupling ratio times the offset.

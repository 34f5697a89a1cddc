# Pump bench time points

The pump bench first ran the current measurements and the 41 us hold sequence in one transient with a 20 ns maximum step. While up or dn is held, nothing moves, so the solver took 20 ns steps and some 10 ns averaging windows held no time point at all. `avg` then fails with "out of interval", and a window that happened to hold one point gave a wrong figure without a warning. We split the bench into a 140 ns run with a 0.2 ns maximum step for the currents and offsets, and a 41 us run for start-up and hold. Note also that results of `.meas` lines are not vectors inside `.control`, so the figures that combine several results are measured with `meas` in the control block.

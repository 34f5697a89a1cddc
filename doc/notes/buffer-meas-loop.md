# Buffer bench: crossings measured in a control loop

The first duty cycle measurement ran `meas tran ... when` in a loop over 15 cycles. Every measure prints its own `name = value` line, so signoff picked up every crossing time as a figure, and a measure that finds nothing keeps its earlier value, so the loop needed guards of its own. The bench now resamples clk_out on a 0.1 ps grid with `linearize`, takes the mean of the high state over whole periods, and fails the run unless the window holds exactly 30 edges.

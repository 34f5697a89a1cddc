# Output buffer: first inverter too small for its load

With first inverters of 1.5/3.4 um, widening the second inverters from 2/4.6 um to 3/9 um dropped the duty cycle at clk_out from 51 % to 32 % at tt. The first inverter is driven by only about 0.3 V of swing, and with the heavier load its output was high for just 128 ps of the 333 ps period, so each following threshold cut a slow waveform at a different point. The first inverters are now 2.5/6.75 um, the second 3/8.1 um and the driver 6/15 um, a fan-out of about 2 at each step. The driver's pmos width was then chosen to centre the duty cycle at tt.

# Divider: calibration counter kept a carry from its own clear

The 640 ns window at 3 GHz read 1160 instead of 480, and a 100 ns window at 1.025 GHz read 167 for 103 gated edges. The clear drives every Q low, so a stage that held 1 raised the clock of the next stage while that stage was still in reset. The next stage kept that edge and came out of reset at 1, because the clear pulse (about 450 ps from one dlygate4sd3_1) ended about 100 ps after the edge. Three dlygate4sd3_1 in series now give a clear of 1.2 ns at tt and 0.96 ns at ss, and the 100 ns window then reads exactly the number of gated edges at tt, ss and ff.

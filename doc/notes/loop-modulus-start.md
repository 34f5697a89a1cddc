# Settling run: ratio of 0 before the modulator's first output

The first settling run with the ideal PFD, pump and filter started with a phase error of -2 ns where
+300 ps was set. The divider model read the ratio from the modulator's DAC bridges, which output 0
until the cosimulated modulator produces its first event, so the phase accumulator divided by zero
for the first nanoseconds.

The divider model now holds its phase excess while the ratio reads below 20. The divided clock then
keeps the reference's rate, so the preset error is kept exactly, and the run started at +299.6 ps.

# Prescaler bench: CPU time over its budget

The prescaler bench used 357 s of CPU at tt on the loaded machine against the 5 minutes of a block bench. Its six runs (2.3 to 4.3 GHz, 76 input cycles each) are held to 40 steps an input cycle, and each step evaluates the buffer, the prescaler, nine load flip-flops and the whole calibration counter.

The bench only counts periods in whole input cycles against a 0.4-cycle tolerance, so the step limit now gives 32 steps a cycle. The six runs then take 14,677 time points in place of 18,325 at every corner, and 237 to 288 s of CPU on the loaded machine (268 s at tt). Every count, the range (2.3 to 4.3 GHz) and tank_load_ff were unchanged. period_error_cycles went from 1.6e-5 to 2.2e-5 or 2.3e-5 cycles, since it is read to the step and both values are zero for the purpose of the 0.4-cycle check.

The deck has since dropped its resets, its AC run and the 32-step limit (doc/notes/prescaler-bench-budget.md).

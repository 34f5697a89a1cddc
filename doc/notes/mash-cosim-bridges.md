# Bridge settings around the co-simulated modulator

With the clock's adc_bridge given a band (`in_low=0.5 in_high=1.3`), 81 of 200 cycles differed from the reference sequence, and each output matched the reference at twice the cycle count. Inside the band the bridge drives an unknown state, which reaches Icarus as x, and both 0 to x and x to 1 are rising edges in Verilog, so the modulator was clocked twice per period. The clock bridge must use a single threshold (`in_low=in_high=0.9`).

With the d_cosim `delay` at its 1 ps minimum, ngspice warned of an output scheduled with a negative delay at the first event. A delay of 10 ps removed the warning and gives the same sequence.

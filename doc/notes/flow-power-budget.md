# Logic flow: power over the plan's 1 mA

The routed logic's power in the flow's final report was 1.86 mW at the slow corner and 2.70 mW at the fast one, that is 1.03 mA and 1.50 mA over 1.8 V, and 1.75 mW and 2.57 mW (0.97 and 1.43 mA) once the register stages for setup were added, against 1.0 mA in the plan's budget at the typical corner. The report uses the flow's default switching activity, but that is not the main cause. The flip-flops' internal power and the clock tree, which depend mostly on the clocks, make up about two thirds of the total at both corners (the flip-flops on clk_ref at 100 MHz and on fdiv, which the constraints set at 135 MHz and which runs at 100 MHz in lock). We print the larger corner as power_ma and leave the budget open. Clock gating of the band search and the sequencer counters while they wait is the way to lower it, and that is an RTL change. No row reads this figure.

# Output buffer: iref_cml too low for the bias cell

With a single 4/0.5 pfet_01v8 as the input diode, iref_cml sat at 0.41 V at tt, which leaves the bias cell's sink transistor too little drain voltage. The pfet_01v8 needed 1.39 V of gate drive to carry 50 uA at that size. The diode and its two copies are now four such units each, and iref_cml sits at 0.63 V at tt, 0.67 V at ss and 0.65 V at ff.

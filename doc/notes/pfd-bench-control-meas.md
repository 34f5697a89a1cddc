# PFD bench: .meas param lines under a control block

The PFD bench measured its crossings with .meas lines and derived the reset pulse and skews with `.meas tran NAME param='...'`. To check its window and print its CPU time, the bench gained a control block that starts the analysis with `run`. The crossings were still measured, but every param line then failed ("Cannot compute substitute", reset_ps = failed), and signoff voided the row because reset_ps had no value.

ngspice evaluates .meas lines after a `run` from the control block, but numparam has already substituted the netlist's expressions at that point, so a param line cannot refer to the other measures. The measures are now `meas` commands in the control block at half the supply, and the derived figures are computed with `let` and printed under their old names.

A `meas` result in the control block keeps only the seven digits it prints, so a skew taken as the difference of two crossing times near 21 ns was rounded to 0.01 ps (skew_dn_trail_ps read -1.52 against -1.52438). Each skew and the up-to-down offset are therefore measured as their own trig and targ pair, whose difference keeps seven digits of its own.

# d_cosim cannot find the compiled Verilog

The co-simulation deck ran from its own folder but hung when ngspice was started from the repository root. The vvp file named in `sim_args` is opened by libvvp relative to the working directory of the ngspice process when the analysis starts, not relative to the deck, and no extension is added. A missing file only prints `Unable to open input file.` and ngspice then waits forever instead of exiting.

We give `sim_args` the full path of the vvp file, or `cd` into its folder in `.control` before `tran` (both were tried and work). Every co-simulation run should also sit under a `timeout`, so a wrong path fails the run instead of stalling it.

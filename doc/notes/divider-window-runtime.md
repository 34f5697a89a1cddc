# Divider: testbench run time

The first divider testbench ran each ratio from its own operating point for 60 ns and then the 640 ns calibration window at 50 steps a cycle. It reached the 30-minute limit of a run during the window, so no count was printed. The whole divider has about 800 transistors and costs roughly 25 ms a time step on one thread. The ratios now come from one run in which P and S step while the divider runs, each read from the first full fdiv period after its step, and the window counts edges at 25 steps a cycle. The testbench still needs a time limit above 30 minutes (minutes = 60 in its configuration).

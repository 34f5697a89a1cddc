# Deck benches: ngspice reports elapsed time, not CPU

The deck benches were timed from ngspice's `rusage time` line, "Total analysis time (seconds) = ...". In this ngspice build (ngspice-45) that figure and `rusage totalcputime` are both elapsed time. Pinned to one core beside a busy loop, a run reported 4.40 s of analysis time while its process used 2.20 s of CPU (1.71 s user and 0.49 s system), so a bench time read from that line grows with the machine's load.

Each deck now ends with a `shell exec python3` line that reads the user and system ticks of the ngspice process from /proc and prints, for example:

    ngspice CPU time (seconds): 2.99

signoff does not read this line as a figure, because it has no "name = value" form. It counts everything the run has done up to that point, the models' loading included, and the shell's `exec` makes python's parent the ngspice process. The line avoids `$` and `=`, because ngspice's control language substitutes the first and closes up the spaces around the second. In the same loaded test the line gave 2.99 s against 3.21 s of user and system time for the whole process tree, the rest being python's own start and ngspice's exit.

A deck that fails before its end prints no CPU line, and a script that reads it must treat that run as failed. The line is at the end of each control block, so it also counts the control-language work (linearize, vector loops) that `rusage` leaves out.

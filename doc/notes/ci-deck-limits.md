# CI: deck limits counted in CPU time

The benches stopped each ngspice run after a number of minutes of wall time. In CI both configurations run side by side with eight benches each, and several benches start more than one deck, so a deck that needs 80 s of CPU waited over 10 minutes for a core and was killed (the pump's static deck in the model bench at ff). The failure had nothing to do with the circuit.

Each deck now runs under a processor-time limit (RLIMIT_CPU) of the same number of minutes, so a loaded machine makes a run slower but never fails it, and a run that spins is still stopped. signoff's own limit on a whole bench stays in wall time. A test starts a deck that loops forever and checks that it is stopped.

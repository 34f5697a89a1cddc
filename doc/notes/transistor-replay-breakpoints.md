# Transistor bench: the replayed pump current moved the tank by 12 MHz

The replay run drives the filter's pump node with the pump current recorded in the top, and the
bench compares its tank frequency with the idle run's. Both runs use the same fixed step, so the
step's frequency error (about 0.5 % at 25 steps a tank cycle) cancels between them.

The first replay used a PWL current source with one point per recorded sample. Over a 30 ns trial
(tt, extracted oscillator cells, three 300 ps pulses of -100 uA) the replay ran at 2.9974 GHz and the
idle run at 2.9852 GHz, a difference of 12 MHz from the first nanosecond on, while vctrl in the two
runs differed by less than 2 mV there. The replay also took 2.1 CPU minutes against 0.84 for the
idle run.

ngspice puts a breakpoint at every corner of a PWL source, and after each breakpoint it cuts the
next step and restarts the integration. The replay therefore ran with about four times as many
steps as the idle run (9,896 points against 2,341), and its tank lost less frequency to the step.

The replay now uses a behavioural source, `i = pwl(time, ...)` over the same samples, which sets
no breakpoints, so the replay keeps the idle run's steps. On the recorded current of a 121 ns top run
at tt, the two rig runs agree to 7 kHz before the first measured reference edge (2.984801 and
2.984794 GHz), and each takes 2.3 to 2.6 CPU minutes on the shared machine.

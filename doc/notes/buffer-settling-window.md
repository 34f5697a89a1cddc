# Buffer bench: duty cycle read before the bias settled

An early version of the bench averaged the duty cycle from 2 ns to 7 ns, while the per-cycle value was still rising from 45.8 % at 1.3 ns to 47.9 % at 6.7 ns as the coupling capacitors charged to their operating point. The average then depended on where the window started. The gate bias resistors were halved to 10 kohm, and the bench now simulates 9 ns and averages 15 whole periods from 4 ns, where the per-cycle value stays within 0.05 %.

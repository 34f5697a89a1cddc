# Plant: vctrl from 0 V after pd falls

The plant applied the hold level at once, so vctrl sat at the calibration level from the first cycle after reset and a start-up wait of one cycle passed every case. We measured the real start in a short deck outside CI (bias, charge pump and loop filter from their netlists, 1 pF for the varactors, tt, one thread): the filter is clamped to 0 V while pd is high, pd then falls with hold at 1. Nothing moves for 0.5 us while the bias starts. The pump node then rises at about 3 V/us, is within 0.1 V of the level 1 us after pd falls and within 5 mV after 7.6 us, because the amplifier and its transmission gate leave about 1.4 kOhm in series with R2 while the zero capacitor charges.

The plant now models this with three constants fitted to that run (5.6 mV rms over 16 us): the amplifier starts 0.51 us after pd falls, its output slews at 3.1 V/us from the pump node's voltage, and 1.36 kOhm sits in series with R2. The start counts again from every fall of pd. cal_count also reaches its final value one reference cycle after the last counted edge, for the ripple through the 11-bit counter.

Three plant tests had counted windows or edges 1 us after the plant was made, on the old instant level. They now let the hold settle for 15 us first.

At the first search window, 100 cycles after pd falls, vctrl is now 0.81 V instead of 0.90 V, which raises the first count from 490 to 492 at N = 30. The search's worst error did not move (6.9 MHz), because the neighbour windows start about 5 us after pd falls, with vctrl within about 20 mV of the level. A start-up wait of one cycle puts the first window before the bias has started, and the logic bench fails (tests/faults/startup_wait_one_cycle.patch).

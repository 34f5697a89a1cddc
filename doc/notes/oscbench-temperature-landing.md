# Oscillator bench: vctrl off its level at the other temperature

In the first temperature runs the chosen code was measured with vctrl at 0.815 V instead of the calibration level of 0.899 V at -40 C, and the sweep points meant for 0.30 V landed at 0.38 to 0.45 V. Each point starts with the pump node above its level by a precharge that cancels the drop of vctrl as the oscillation starts. That drop changes with temperature, and every pair of level and temperature was used only once, so no point had a corrected precharge. The code's frequency was then read some 8 MHz off, almost a whole search error.

We now key the precharge by level and temperature and carry it from deck to deck. A new pair starts from the nearest level at its own temperature. The first temperature deck runs each calibration level twice, and only the second run is used. The chosen code then lands within 5 mV of its level. The sweep of the other temperature still lands up to 60 mV from its targets, which does no harm because the lock point is found from the measured vctrl of each point.

Models follow `option temp` between runs in one deck: a point at -40 C read 2.98743 GHz that way and 2.98778 GHz in a separate run whose header held `.temp -40` (tt, schematic).

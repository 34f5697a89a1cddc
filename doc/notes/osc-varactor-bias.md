# Oscillator: varactor gates DC-coupled to the tank

With the pfet_01v8 gates tied straight to the tank, source and drain on vctrl and the well on vdd, the first sweep gave only 12 to 24 MHz/V at the window centre, and almost all the tuning lay above 0.9 V. The tank sits near 0.85 V and swings from rail to rail, while the threshold with 0.9 V of body bias is also about 0.9 V, so the channel inverts only at the bottom of the swing and only when vctrl is high. We now couple each side of the tank to a gate bus through 1.99 pF of MIM, hold the buses at vss through 19 kohm, and tie source, drain and well of every varactor to vctrl (or to its unit's switched node). The inversion onset then moves through the middle of the 0.7 V gate swing across the window, the slope at the centre is close to its peak, and the frequency still falls as vctrl rises.

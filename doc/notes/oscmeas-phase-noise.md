# Oscillator measurement: phase noise estimate

The oscillator's phase noise is estimated at the code nearest 3.0 GHz with the time-varying method of "Oscillator Phase Noise: A Tutorial" (Lee and Hajimiri). ngspice has no periodic noise analysis, so every figure below is an estimate.

- Sensitivity. One transient carries 24 differential charge kicks of 1 % of the tank's largest charge (its differential capacitance, from the frequency and the coil, times the swing), 8 cycles apart and each a further 1/24 of a cycle late. The phase each kick adds is read against an unkicked run just before the next kick, so the amplitude has settled and any AM-to-PM conversion by the varactors is included.
- Device noise. tp and tn are held at 8 points of the last cycle by sources whose currents are sensed through unit transresistances, and .noise gives the differential noise current at the oscillation frequency (white) and at 10 kHz (each device's 1/f part).
- Combination. White noise is weighted by the square of the sensitivity over the cycle. Each flicker source is weighted by its own mean sensitivity over the cycle and the sources add by power.

Weighting the summed flicker noise instead of each source put the 1/f^3 corner at about half its value (470 kHz against 920 kHz at tt), because the two halves of the core are noisy in opposite halves of the cycle, where the sensitivity has opposite signs, and their contributions then cancel on paper although the sources are independent.

The estimate omits the gate buses' and park node's own swing at the bias points (they sit at their DC values in .noise), and the supply, which the model adds as its own term through the pushing figure.

The kicks are now placed at the period that the run oscillates at, 0.13 % slower than the expected one at 50 steps a cycle, so that the 24 kicks cover one whole cycle (doc/notes/model-bench-cpu.md). This moved the ISF's mean at tt from 0.322 to 0.045 and the 1/f^3 corner from 1418 to 1225 kHz.

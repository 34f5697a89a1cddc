# Oscillator bench: frequency falls as the code rises

The plan expected code 0 at the high edge of the window to give the lowest frequency and code 63 at the low edge the highest. In the drawn bank a set bit switches a unit into the tank, so the frequency falls as the code rises. At tt code 0 ran at 3.48 GHz and code 63 at 2.56 GHz, and the first run printed low_ghz above high_ghz.

The bench now measures codes 0 and 63 at both window edges and takes the lowest and highest of the four values, whichever way the bank runs. The step between codes is printed as a magnitude, and the code search for the temperature runs takes the sign of the step from the measured curve.

# Oscillator bench: the flat ends of the tuning curve

The first lock-point search fitted a spline through the five points of the chosen code at the other temperature and required the curve to be monotonic. At tt the curve of code 25 at -40 C rose to 3.071 GHz at 0.59 V and fell back to 3.067 GHz at 0.45 V, because the varactors' capacitance saturates at the low end of vctrl. The search stopped there with no lock point. In the other direction, code 29 at 125 C rose by only 7.7 MHz from 0.55 V to 0.38 V, and the request beyond its end was extrapolated along that flat end to -0.03 V.

The lock point is now found on a piecewise-linear curve through the measured points, on segments whose slope has the sign of the whole curve. Of several crossings the one nearest the middle is taken. A request beyond every point is extended along the secant from the middle point to the end it lies past. The sweep reaches 0.10 V past each window edge, so a lock point found by that extension lies outside the window in any case, and only the size of the negative margin is an estimate.

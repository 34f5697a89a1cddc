import numpy as np

VDD = 1.8
PERIOD = 10e-9                        # 100 MHz reference


def clock(edges, stop, period=PERIOD, vdd=VDD):
    """A rail-to-rail clock that rises at each edge and falls half a period later, with 2 ps ramps."""
    points = [(0.0, 0.0)]
    for edge in edges:
        for at, level in ((edge - 1e-12, 0.0), (edge + 1e-12, vdd),
                          (edge + period / 2 - 1e-12, vdd), (edge + period / 2 + 1e-12, 0.0)):
            points.append((at, level))
    points.append((stop, 0.0))
    time, level = np.array(points).T
    return time, level

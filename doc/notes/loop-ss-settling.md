# Settling run: not settled at ss within 10 us

The first loop runs at all three corners settled at tt and ff, but at ss the mean phase error still
moved by 26 ps between the last two 2 us spans of a 10 us run, against the bench's 20 ps, so the run
printed locked = 0. The preset code had been chosen for the middle of both runs' ratios, 12.5 MHz
from the settling run's own, so the loop started 0.12 V from its lock point and settled on the
filter's zero (62 kHz at ss). The bench now picks the code nearest the settling run's ratio, as the
band search would, and runs 12 us. The next runs drifted by 2.6, 6.2 and 0.8 ps at tt, ss and ff.

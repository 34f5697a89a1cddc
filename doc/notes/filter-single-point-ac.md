# Filter bench: frequency of a one-point AC run

The filter bench reads each figure from a one-point `ac lin 1 f f` run. In such a run the frequency vector is a scalar, and `frequency[0]` stops ngspice with "indexing a scalar". The bench uses `real(frequency)` instead.

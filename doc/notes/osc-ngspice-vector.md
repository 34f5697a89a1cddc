# Oscillator: result arrays in the sweep deck

A trial sweep over a few codes printed a lowest frequency of 1 GHz and a highest of 62 GHz. In ngspice, `vector(n)` holds 0 to n-1 rather than zeros, so every code that the trial skipped kept its index as a frequency. The sweep deck now clears its arrays with `vector(n)*0`, and only the list of codes keeps the plain `vector(64)`.

# Oscillator runs: the prescaler as its input capacitance

The oscillator's own runs (model sweep, calibration, phase-noise kicks, osc bench, spur bench, the loop bench's preset search) loaded the tank with the divider buffer and, behind it, the whole transistor prescaler. At ff the sweep cost about 10 s of CPU a point in CI, two and a half times tt, and every operating point from code 8 upwards fell back to source stepping.

We ran code 16 at ff, two control levels, with and without the prescaler. The frequencies agreed to six digits (3.26975 and 3.26359 GHz both times) and the run without it took 5.4 s of CPU against 13.5 s. The divider buffer isolates the tank from the prescaler's latches, so they cost time and move nothing the sweep reads.

- In every oscillator-only rig the prescaler is now a capacitor on ck equal to its small-signal clock input, 21 fF at 1.06 V and tt (AC run of the prescaler alone at 0.75 to 3 GHz). The rig's loads are written once, in benches/corner.py.
- The loop bench's settling and transistor runs keep the real prescaler, because they count its edges.
- The operating points at ff still need source stepping. That cause lies in the oscillator or the bias and is not found.

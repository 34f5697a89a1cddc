# Bandwidth bench: CPU a corner

The bandwidth bench is budgeted at 3 CPU-minutes a corner, because the pump-mirror fault reruns it at every corner. Its first cut took 4.41 at tt under `signoff sim` on a machine with about five of its eight cores busy, from the bench's own `cpu_minutes` line:

| Part | First cut (CPU min) | Now (CPU min) | Change |
|---|---|---|---|
| Charge table and DC current | 1.84 | 1.54 | 21 cycles with nine errors (±40 ps included) became 17 cycles with seven, since the slope is fitted over ±20 ps |
| Filter elements | 0.01 | 0.01 | |
| Preset code, tuning fit and varactor load | 2.53 | 2.10 | the loop bench's varactor deck (6-cycle points, 12-cycle charge steps) became the bench's own deck of the same rig with 3-cycle points and 6-cycle charge steps |
| In all (`cpu_minutes`) | 4.41 | 3.69 | |

The preset's own decks are unchanged and shared with the transistor and settling benches: the rig's calibration (16 ns at 6 ps) took 56 s of wall time and the search decks 29 and 9 s, against 33 s for the tuning deck and about 85 s for the charge table.

The shorter windows moved the tuning fit at tt from −97.06 to −94.85 MHz/V at the lock point (−105.26 to −103.65 MHz/V at the centre) and the varactor load from 0.833 to 0.804 pF. The load moves the crossover by well under a percent, but the slope moves it by as much, so the shorter points read the oscillator's start-up a little differently from the loop bench's.

The bench stays over its budget on the loaded machine (3.69 at tt and ss, 4.06 at ff, 3.74 at tt with the pump's output mirrors doubled), so the pump-mirror fault costs about 11.5 CPU-minutes for its three corners against 9. What is left is one calibration and two or three short decks of the oscillator, and a charge table whose step limit cannot be raised (see the note on the charge table). A further cut needs a shorter calibration for the preset, which the other benches share, or a charge table of fewer cycles once its memory of earlier cycles is known.

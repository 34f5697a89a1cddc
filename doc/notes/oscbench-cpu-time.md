# Oscillator bench: decks in turn and its CPU time

The osc bench ran its start-up and level decks in a thread beside the calibration run, and its first code sweep beside the two temperature decks. Under `signoff -j 8` that put two of its ngspice runs on the cores at once (S11). Every deck now runs after the one before it, and the bench prints the CPU time of each deck, from the children's usage around it, as a comment line ahead of `cpu_minutes`.

A point of the loaded rig costs an operating point and about 4.5 cycles of transient. At tt the operating point converges directly and the transient dominates. At ff every operating point falls back to source stepping, and on a loaded machine that took about 2.3 s of the 5.3 s a point costs (eight sweep points at codes 34 and 35, run once in full and once with each transient cut to five steps). An iteration limit of 15, 40 or 300, `noopiter`, a deck without the `.ic` line and one without the nodesets all still fell back, and fixed source stepping (`srcsteps=4`) failed into a transient operating point. The cause is still not found, as in the note on the oscillator measurement's sweep time.

The cuts keep every figure:

| Change | Saving |
|---|---|
| Sweep points stop after `MARGIN_CYCLES` at the predicted centre, with no further room | 9 % of the sweep's time steps |
| Temperature points take no room beyond their guess, which is already 0.9 of the target | 7 % of their time steps |
| A sweep that must extend adds one code past a swept end unless the next code may lie in the band | 4 of 8 extension points at tt |
| At ff the start-up deck runs the cold end once, since it is the corner's own temperature | one AC run at ff |

Moving the first sweep after the temperature decks changed kvco_spread_pct at ff from 7.88 % to 7.41 %, because at ss and ff the corner's own temperature is one end of the temperature runs, and their precharges at other codes moved the landing of the first swept code. The sweep therefore starts from the precharges that the extremes left, as it did when it ran beside the temperature decks, and the figures are the same as before at tt, ss and ff.

CPU time on our shared machine (load 5 to 11 on 8 cores) moves by up to a factor of two from run to run for the same deck (the calibration took 37 s in one ff run and 68 s in the next), so the work is compared as well, and the CPU figures in each row come from a pair of runs made side by side. Time steps are counted at the step limit, the calibration's included:

| Corner | Points before / after | Time steps before / after | CPU minutes before / after |
|---|---|---|---|
| tt | 84 / 80 | 24,100 / 21,600 | 7.00 / 6.28 |
| ss | 68 / 68 | 20,300 / 19,000 | 5.08 / 5.12 |
| ff | 84 / 84 | 24,100 / 22,500 | 11.76 / 11.21 |

At tt the work falls by about 10 %. At ff the operating points, which no cut touches, are about 40 % of the bench, so the saving there is about 4 %, which would bring the 5.5 minutes of CI to about 5.3 (the side-by-side pair at ff gave 4.7 %). Meeting 5 minutes at ff needs a cheaper operating point or fewer points. The point at the other temperature in each direction could be read off that temperature's sweep instead, but at ff that reverses the side of the search error (see the note on the side of the search error at ff), so both points stay.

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

## Operating point at cold and the sparse solver

The fallback at ff was traced to the kit's nfet. A single nfet_01v8 with its gate at 1.89 V and a 1 Mohm pull-up on its drain fails direct Newton at -40 C in the ff models (1,000 iterations with `itl1=1000`, still no convergence), while the same device with its drain held by a source converges in 7. The decoder's kit gates, the bank's inverters and the varactor bank's transmission gates each reproduce it on their own, and the core with the coil does not. At 0 C the loaded rig still falls back and at 27 C it converges in 27 iterations. `gmin=1e-10`, `abstol=1e-9`, `vntol=1e-4`, `rshunt=1e9`, `bypass=0` and a `.nodeset` of every node from the calibration's operating point all left the fallback in place.

Since the fallback is certain there, each such point spent its 100 direct iterations for nothing. Swept points at or below 0 C now set `option noopiter` and go straight to source stepping, which every swept point at ff already ended in. Other points keep direct Newton. The point decks of the loaded rig also run on KLU, which changed no figure in the sixth digit. The oscillator alone stays on the default solver, because with KLU its source stepping failed at code 0 at ff, where the sparse solver's succeeds, and the run hung in the transient operating point.

Two points of the first sweep at ff (code 30, 0.40 V and 0.795 V, one after the other on the same loaded machine, ngspice's own counts):

| Deck | Operating-point iterations | Transient iterations | Analysis time (s) | Operating-point time (s) |
|---|---|---|---|---|
| as before | 273 + 508 | 887 + 895 | 13.2 | 5.1 |
| KLU | 273 + 508 | 886 + 895 | 10.6 | 3.6 |
| `noopiter` | 172 + 407 | 887 + 895 | 11.8 | 3.4 |
| KLU and `noopiter` | 172 + 407 | 886 + 895 | 9.5 | 2.5 |

The temperature runs also lose the chosen code's point at the other end of the range, which no row read (it was printed beside the chosen frequency only).

## Attempts

| Attempt | Run | Result |
|---|---|---|
| 1. KLU, `noopiter` at or below 0 C on every point, no other-end point | osc at tt and ff, coverage at tt | every figure unchanged; osc at ff 11.68 to 8.87 CPU minutes against an unchanged run on the same day (sweep 432 to 306 s); coverage at tt 3.52 to 2.84; coverage at ff hung at code 0 in the transient operating point |
| 2. Two measured cycles a swept point instead of three | osc at tt | sweep 206 to 179 s, but kvco_spread_pct 5.69 to 5.99 % and overlap_mhz 50.59 to 50.21; not kept, since the three-cycle figure was not shown to be converged either |
| 3. `noopiter` on cold swept points only, KLU on the loaded rig only | coverage at ff with KLU, then without | with KLU the extremes deck hung again at code 0; without it every figure unchanged |

Every figure of both benches is unchanged at every corner run (step_spread_pct at ff 40.508 to 40.509). CPU minutes, with the calibration deck, which no change touches, as a gauge of the machine's load (osc at tt and ff, and coverage at tt, were run with attempt 1):

| Bench | Corner | Before | After | Calibration before / after (s) |
|---|---|---|---|---|
| osc | tt | 6.37 (CI run) | 7.09 | 39.2 / 63.8 |
| osc | ss | 5.44 (CI run) | 4.29 | 39.5 / 41.0 |
| osc | ff | 11.68 (same day) | 8.87 | 64.0 / 65.3 |
| osc | ff, final | 9.02 (CI run) | 6.59 | 42.3 / 49.1 |
| coverage | tt | 3.52 (CI run) | 2.84 | 46.8 / 43.7 |
| coverage | ff | 5.53 (CI run) | 4.54 | 47.0 / 27.8 |

The sweep's share falls by about 25 to 30 % at ss and ff (osc at ss 165 to 125 s for 44 points, at ff 432 to 306 s for 60 points). Scaled by the calibration, osc at tt comes to about 4.4 minutes in the CI run's terms and the final run at ff to about 5.7, so ff still misses 5. Coverage at tt now runs exactly the decks it ran before, since its sweep is warm and it has no KLU, so the 2.84 of attempt 1 is not kept. Coverage at ff gains only the direct iterations and still misses 2 at every corner: its calibration alone is 0.5 to 0.8 minutes and its sweep of 52 to 60 points at 2 to 4 s each is most of the rest. Meeting either target needs fewer or shorter points (attempt 2 shows what a shorter window costs in kvco_spread_pct) or one parse for several decks.

Each ngspice run of the loaded rig also spends about 10 s parsing and expanding the kit's subcircuits before it starts (101,361 deck lines), about 60 s a run over its six decks. Putting the second temperature deck and the first sweep in one run would save one of them.

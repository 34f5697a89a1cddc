# dropinsynth

dropinsynth is a fractional-N charge-pump clock synthesizer on SKY130. It makes the 2.92 to
3.06 GHz half-rate transmit clock of a 6 Gb/s serial link from a 100 MHz reference, from one
1.8 V supply (plus or minus 5 %) over -40 to 125 C. The oscillator is an NP-core LC oscillator
with no tail source, tuned by a 6-bit switched-capacitor bank. The bank's three MSBs pick a band
through a binary-to-thermometer decoder and also switch a varactor bank that holds Kvco constant
across bands. The three LSBs are a plain binary bank.

```
 ref 100 MHz -> PFD -> pump -> 3rd-order filter -> vctrl -> oscillator --+--> CML buffer -> CML-to-CMOS -> clk_out
                ^                                     band[5:0] -------+  |
                |                                                         v
               fdiv <---- main counter P, swallow counter S <---- TSPC 4/5 prescaler <---- divider buffer
                                   ^
                          MASH 1-1 (rtl/mash11.sv), clocked by fdiv
```

Every analog block is a transistor-level xschem leaf cell in `xschem/`, netlisted to SPICE by the
Makefile. The levels above the leaves are hand-written SPICE in `spice/`: the oscillator (core,
bank, decoder, varactors and the coil's pi model), the divider and the top. The modulator is
SystemVerilog in `rtl/`.

## Results

Every figure below is from a simulation of the schematic (no block is drawn yet), and names the
bench and corner that made it. Runs by hand used `signoff sim` at the named corner, which loads the same models and netlists as
`signoff run`. Jitter and phase noise are
not estimated yet.

| Figure | Value | Run | Source |
|---|---|---|---|
| Lock on transistors, tt (settling run and transistor run) | locked = 1 | loop bench in `signoff run` (`.ci/run`), tt | schematic |
| Supply power of the transistor loop, tt | 18.35 mW (logic not included) | loop bench in `signoff run` (`.ci/run`), tt | schematic |
| Settling run at N = 30.25 from a 276 ps error and the window centre: mean phase error over the last 2 us, and its drift from the 2 us before | -21.3 ps, 2.6 ps drift (tt); -23.9 ps, 6.2 ps (ss); -15.9 ps, 0.8 ps (ff) | loop bench in `signoff run`, settling run | schematic PFD, pump, filter and bias; oscillator and dividers fitted to the transistor oscillator |
| Transistor run at N = 30, ten cycles from a 299 ps lag: oscillator cycles per divided cycle, sign of the pump's correction, error at the end | 30 in every cycle, sign +1, 158 ps (tt); 30, +1, 180 ps (ss); 30, +1, 171 ps (ff) | loop bench in `signoff run`, transistor run | schematic |
| Lock on transistors at ss and ff, and power there | locked = 1 at both; 16.16 mW ss, 22.10 mW ff | loop bench in `signoff run`, ss and ff | schematic |
| Oscillator range over the control window | 2.603-3.586 GHz tt, 2.483-3.511 GHz ss, 2.715-3.620 GHz ff | `benches/osc_sweep.sp` by hand | schematic |
| Kvco, mean and spread over the codes in use | 99.7 MHz/V +-5.3 % tt, 99.6 +-4.6 % ss, 97.6 +-3.7 % ff | `benches/osc_sweep.sp` by hand | schematic |
| Pump current, up/down | 100.5/100.5 uA tt, 106.5/106.3 ss, 102.1/102.0 ff | `benches/pump.sp`, tt in CI, ss and ff by hand | schematic |
| Pump up/down match, worst of window centre and edges | 0.25 % tt, 0.88 % ss, 0.50 % ff | `benches/pump.sp`, tt in CI, ss and ff by hand | schematic |
| PFD reset pulse | 255 ps tt, 330 ps ss, 208 ps ff | `benches/pfd.sp`, tt in CI, ss and ff by hand | schematic |
| Loop filter at tt: zero, poles | 82.9 kHz, 2.38 MHz, 15.2 MHz | `benches/filter.sp`, tt in CI | schematic |
| Prescaler, range divided correctly | 2.3-4.1 GHz at tt, ss and ff, no failure | `benches/prescaler.sp`, tt in CI, ss and ff by hand | schematic |
| Divider counts for N = 28 to 32, and one 640 ns calibration window at 3 GHz | 28, 29, 30, 31, 32; 480 counts | `benches/divider.sp` by hand, tt (42 minutes, not in CI) | schematic |
| Output buffer duty cycle (serializer load estimated) | 50.5 % tt, 50.6 % ss, 49.3 % ff | `benches/buffer.sp` by hand, not in CI | schematic |
| Modulator testbench | 28 checks passed, 0 failed | `make mash` | RTL |

## Running

The project needs the SKY130 PDK under `$PDK_ROOT`, ngspice, xschem, Icarus Verilog and
`signoff`, the project's sign-off command. Only a `signoff run` whose last line reads
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list of
open items, `signoff/pending`.

On a fresh machine, the first command runs the transistor loop at N = 30 (started in lock at the
typical corner, printing the divider count and the sign of the pump's correction), and the second
runs the tests:

    main: python3 -m pip install -r requirements.txt && make loop
    tests: python3 -m pip install -r requirements.txt && make test

`make loop` at tt printed 30 oscillator cycles in each of the ten divided cycles, 7 prescaler edges
in each, a correction of sign +1 (the pump sank 824 fC against a 299 ps lag) and 18.61 mW (schematic).

`.ci/run` builds everything from source, runs the tests and then `signoff run` on each
configuration in `signoff/`, and prints each bench's time and the open items. On a clean clone
with 8 cores it took 1457 s, of which the loop bench took 1377 to 1439 s a corner.

| Target | What it does |
|---|---|
| `make netlists` | netlists every leaf cell from its schematic into `build/xschem/` |
| `make rtl` | compiles the modulator and its testbenches |
| `make mash` | runs the modulator's self-checking testbench |
| `make loop` | the transistor run at N = 30 at tt, outside signoff |
| `make test` | the modulator's testbench and lint, and the pytest tests (measurement code, loop bench figures, netlist check, schematic generator, bench times) |
| `make plots` | the loop plots in `doc/` from the last `signoff run` at tt |

## Plots

- `doc/loop_settling.png`: vctrl and the phase error of the settling run at tt.
- `doc/loop_transistor.png`: reference, divided clock and the pump's current in the transistor run at tt.
- `doc/tuning_tt.png`: tuning curves of all 64 codes and Kvco at the window centre, tt (`benches/osc_sweep.sp`).

Each names its run on the plot. `benches/plot_loop.py` and `benches/plot_tuning.py` generate them.

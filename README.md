# dropinsynth

dropinsynth is a fractional-N charge-pump clock synthesizer on SKY130. It makes the 2.92 to
3.06 GHz half-rate transmit clock of a 6 Gb/s serial link from a 100 MHz reference, from one
1.8 V supply (plus or minus 5 %) over -40 to 125 C. The oscillator is an NP-core LC oscillator
with no tail source, tuned by a 6-bit switched-capacitor bank. The bank's three MSBs pick a band
through a binary-to-thermometer decoder and also switch a varactor bank that holds Kvco constant
across bands. The three LSBs are a plain binary bank. The oscillator has its own supply pin,
`vdd_osc`, because the tail-less core pushes at more than Kvco.

```
 ref 100 MHz -> PFD -+-> pump -> 3rd-order filter -> vctrl -> oscillator --+--> CML buffer -> CML-to-CMOS -> clk_out -> serializer
                ^    +-> lock window -> in_window         band[5:0] -----+  |
                |                                                           v
               fdiv <---- main counter P, swallow counter S <---- TSPC 4/5 prescaler <---- divider buffer
                                   ^
      logic (rtl/synth_ctrl.sv): sequencer, band search, lock detector, registers, MASH 1-1
```

The datasheet, `doc/datasheet.rst`, gives the pins, the registers, the operating conditions
(including what the `vdd_osc` domain must provide) and every row of the specification at each corner.

## Results

Every figure below names the run that made it and says whether it comes from the model, the
schematic or the extraction. "Extracted oscillator" means that the three drawn oscillator cells
were simulated from their layout's extraction (capacitance only) and every other block from its
schematic. Since commit 5132fef every bench also simulates each kit standard cell from the kit's
layout, extracted (capacitance only), as the chip will have it; "schematic" then means our
schematic around those cells. Jitter and phase noise are estimates from simulated device noise and
sensitivities, because ngspice has no periodic noise analysis. The tables give tt, ss and ff in
that order. "signoff sim of X" is `signoff sim signoff/dropinsynth.toml BENCH --corner tt,ss,ff`
on commit X, run by hand; "CI run" is `.ci/run` on a clean clone of commit 69f4f4e, for the
benches that no kit cell reaches (filter, buffer, serializer, logic, flow) and the osc bench, which
printed the same figures again with the kit cells extracted (signoff sim of a6fd8f6).

| Figure | tt | ss | ff | Run | Source |
|---|---|---|---|---|---|
| Ten cycles of the whole top on transistors, started in lock at N = 30: locked (counts of 30, correction sign +1, every cycle's pump charge within 30 % of the charge deck at its error, oscillator's response ratio within 0.75-1.33) | 1 | 1 | 1 | transistor bench, signoff sim of c3a154f | extracted oscillator |
| Response ratio (f_top - f_idle) / (f_replay - f_idle), each run's change from before the first measured edge; idle drift as a share of the replay's response | 0.866; 0.017 | 0.927; 0.002 | 0.974; 0.000 | transistor bench, signoff sim of c3a154f | extracted oscillator |
| Worst cycle's pump charge against the charge deck, as a share of the 30 % allowed | 0.06 | 0.14 | 0.17 | transistor bench, signoff sim of c63b23e | schematic pump, extracted oscillator |
| Code nearest 3.000 GHz and its lock voltage | 32, 0.853 V | 27, 0.810 V | 36, 0.929 V | transistor bench, signoff sim of c3a154f | extracted oscillator |
| Supply power of the transistor loop (logic not included) | 19.90 mW | 16.69 mW | 24.85 mW | transistor bench, signoff sim of 644529c | extracted oscillator |
| Settling run at N = 30.25 from the window centre: settled, settling time to within 20 ps of the final mean, length of the run | 1, 3.16 us, 6.5 us | 1, 0.43 us, 4.5 us | 1, 3.49 us, 7.0 us | settling bench, signoff sim of c63b23e | schematic PFD, pump, filter, bias, lock window; oscillator and dividers fitted to the extracted oscillator |
| Model against transistors on the settling run's phase step, largest difference over 4 us | 15.11 % | 9.47 % | 16.30 % | settling bench, signoff sim of c63b23e | model and extracted oscillator |
| Loop's own crossover at the code nearest 3.00 GHz (pump's slope near lock), with the DC current's beside it; phase margin there | 560.4 (467.6) kHz; 66.0 deg | 512.6 (431.0) kHz; 65.0 deg | 619.7 (504.2) kHz; 66.3 deg | bandwidth bench, signoff sim of c63b23e | schematic pump and filter, extracted oscillator |
| Pump's charge slope within 20 ps of lock against its DC current | 121.7 / 100.3 uA | 96.0 / 79.7 uA | 156.8 / 125.8 uA | bandwidth bench, signoff sim of c63b23e | schematic |
| Integrated jitter, 10 kHz to 20 MHz, fractional mode, linear pump at its DC current, fractional spurs not included | 1.48 ps | 1.42 ps | 1.47 ps | model bench, signoff sim of be905ae | model on the extracted oscillator, estimate |
| Jitter of the pump and PFD / MASH / oscillator / supply (20 nV/rtHz on vdd_osc) | 1.06 / 0.85 / 0.30 / 0.30 ps | 1.16 / 0.62 / 0.29 / 0.25 ps | 0.95 / 0.96 / 0.23 / 0.35 ps | model bench, signoff sim of be905ae | model on the extracted oscillator, estimate |
| Least phase margin over the 64 codes at their lowest and highest slope | 62.5 deg | 60.7 deg | 56.0 deg | model bench, signoff sim of be905ae | model on the extracted oscillator |
| Crossover at the code nearest 3.0 GHz | 517 kHz | 428 kHz | 523 kHz | model bench, signoff sim of be905ae | model on the extracted oscillator |
| Lock from reset, band search included (RTL around the plant model) | 11.1 us | 10.8 us | 10.6 us | model bench, signoff sim of be905ae | model and RTL |
| Worst fractional spur, linear pump (fails -45 dBc at near-integer ratios with the pump's measured charge) | -55.5 dBc | -56.9 dBc | -54.9 dBc | model bench, signoff sim of be905ae | model on the extracted oscillator |
| Tuning derived from bands and LSB weights against six codes measured directly: frequency, Kvco | 0.57 MHz, 1.0 % | 0.73 MHz, 0.52 % | 0.75 MHz, 0.80 % | model bench, signoff sim of be905ae | extracted oscillator |
| Reference spur (Kvco of the extracted oscillator at the preset code) | -101.4 dBc | -103.6 dBc | -97.4 dBc | spur bench, signoff sim of be905ae | schematic pump, extracted oscillator |
| Ripple on vdd_osc at 100 MHz that reaches -45 dBc (pushing over a few cycles) | 7.9 mV | 10.3 mV | 7.0 mV | spur bench, CI run | extracted oscillator |
| Static phase error, worst of 10 fixed-seed mismatch samples, fdiv from the main counter's output flop | 28.9 ps | 37.9 ps | 35.8 ps | offset bench, signoff sim of c63b23e | schematic |
| Static phase offset with no mismatch, worst of the window's centre and edges and the calibration level | 8.1 ps | 19.8 ps | 19.5 ps | offset bench, signoff sim of c63b23e | schematic |
| Pump current, up/down at the window centre; Icp x R2 against tt | 100.4 / 100.4 uA; 1.000 | 0.952 | 1.049 | pump bench, signoff sim of be905ae | schematic |
| Pump up/down match, worst over the window | 0.25 % | -1.02 % | 0.43 % | pump bench, signoff sim of be905ae | schematic |
| Calibration level at 125 C, and its slope | 0.594 V, -3.57 mV/C | 0.586 V, -3.58 mV/C | 0.601 V, -3.56 mV/C | pump bench, signoff sim of be905ae | schematic |
| PFD reset pulse | 297 ps | 390 ps | 239 ps | pfd bench, signoff sim of be905ae | schematic |
| Loop filter zero, first and second pole | 82.9 kHz, 2.38, 15.2 MHz | 61.6 kHz, 1.81, 12.1 MHz | 112 kHz, 3.13, 19.0 MHz | filter bench, CI run | schematic |
| Lock window, late and early fdiv | 1.01 / 0.99 ns | 1.37 / 1.37 ns | 0.77 / 0.77 ns | lock-window bench, signoff sim of c63b23e | schematic |
| Prescaler range divided correctly | 2.3-4.3 GHz | 2.3-4.3 GHz | 2.3-4.3 GHz | prescaler bench, signoff sim of 27e4840 | schematic |
| Divider: counts for N = 28 to 32 at 3.00 GHz, and at 2.92 and 3.06 GHz (also at ss and -40 C), 8-cycle calibration window at 3.00 GHz, mode-control loop | right, right, 61, 1.41 periods | right, right, 60, 1.62 periods | right, right, 60, 1.01 periods | divider bench, signoff sim of 644529c | schematic |
| Oscillator range over the window (osc bench, see below) | 2.627-3.544 GHz | 2.543-3.535 GHz | 2.703-3.514 GHz | osc bench, CI run | extracted oscillator |
| Start-up loop gain at code 63, high edge; same at -40 C | 5.98; 6.59 | 3.57; 4.04 | 9.22; 9.22 | startup bench, CI run | extracted oscillator |
| Logic bench and reset test | 0 failures, 0 unknowns | | | logic bench, CI run | RTL |
| Duty cycle at the serializer's clock input, worse of clk_out and clk_outb, 10 fixed-seed mismatch samples, buffer driven from a tank model at the corner's swing at codes 0 and 63 and biased by the bias cell | 49.20-50.21 % | 49.56-50.99 % | 46.62-47.24 % | buffer bench, CI run of 71eef54 | schematic bias, buffer and serializer; swings from the extracted oscillator |
| Serializer at 6 Gb/s: bit errors in 40, least distance from a crossing to a bit centre | 0, 81.0 ps | 0, 76.6 ps | 0, 79.8 ps | serializer bench, CI run | schematic |
| Routed logic: worst setup and hold slack at the flow's slow and fast corners, routing and antenna violations | 0.16 ns, 0.09 ns, 0, 0 | | | flow bench, CI run | routed sky130hd logic |
| Logic power, slow and fast corner of the flow (plan's line 1 mA) | 1.02 mA, 1.49 mA | | | flow bench, CI run | routed sky130hd logic |

At near-integer ratios such as N = 29.998 and 30.002 the pump's measured charge puts a fractional
spur inside the loop bandwidth, and the jitter there fails the 1.7 ps limit.

The logic bench's cases and figures are in `doc/logic.rst`, the crossings of the block benches in
`doc/corners.rst`. The phase margin at ff, open on the schematic oscillator, is met on the
finalised and extracted one, whose tuning curve no longer flattens at the low end of the window
when cold. The rows still open (device stress in the core at ff, temperature hold at ss and ff,
and the spread-spectrum rows and phase_margin_temperature, not built yet) are in `signoff/pending`
with the CPU items.

## Design

Every analog block is a transistor-level xschem leaf cell in `xschem/`, drawn by hand and
netlisted to SPICE by the Makefile. The oscillator's three cells (core, capacitor bank and varactor
bank) are also drawn in Magic, one short script each in `layout/`, and every bench simulates their
extraction. The levels above the leaves are hand-written SPICE in `spice/`:
the oscillator (core, bank, decoder, varactors and the coil's pi model), the divider and the top.
The control logic is SystemVerilog in `rtl/` (`doc/logic.rst`). The phase-domain model is
`dropinsynth/model.py`, and `dropinsynth/plant.py` is the cycle-by-cycle model of the analog side
that the logic bench closes its loops around.

## The drawn oscillator

The core, the capacitor bank and the varactor bank are drawn by `layout/vco_core.tcl`,
`layout/cap_bank.tcl` and `layout/varactor_bank.tcl`. Each script places the PDK's own device cells
through Magic's device procedures and wires them with its own rectangles, with no router or
layout generator. The coil stays a pi model outside the cells, and the band decoder stays a
schematic of kit gates. `make layout` writes the GDS into `build/layout/`, which is never committed.
`signoff/oscillator.toml` checks DRC (the kit's KLayout deck and Magic's full rules), LVS and the
band coverage on the three cells alone, and its fault `bank_switch_gate_open` leaves a switch gate
of the bank unconnected in the script, which LVS must catch. In `signoff/dropinsynth.toml` the
three cells carry their layout with `parasitics = "c"`, so the osc, spur, model, transistor, settling and bandwidth benches
all simulate the extraction (capacitance only).

| Cell | Area | Extracted wiring | Layout |
|---|---|---|---|
| vco_core | 860 um2 | 215 fF | `doc/layout_vco_core.png` |
| cap_bank | 41,770 um2 | 1,450 fF | `doc/layout_cap_bank.png` |
| varactor_bank | 16,934 um2 | 558 fF | `doc/layout_varactor_bank.png` |

The first cut's review found three faults in the oscillator itself, and the cells were finalised
before they were drawn:

- The off bank nodes now sit at a 5/12 VDD tap and the on nodes at 1/12 VDD, so no bank device
  sees more than 1.92 V (2.9 V in the first cut).
- The varactors are lvt devices with their gate buses at a low tap of the park divider, which
  cuts the gate-to-well peak to 1.82 V at ff (2.3 V) and widens the flat part of the tuning curve.
  This changed the review's route (larger varactors behind a coupling divider), and
  `doc/notes/varactor-gate-swing.md` gives the trials.
- The core's PMOS pair is lvt, which raises the start-up loop gain at ss and -40 C from 1.7 to 4.0.
- The calibration level that the band search holds tracks temperature at -3.6 mV/C (two stacked
  pnp junctions in the charge pump), so that a code chosen cold keeps room to lock hot.
- The fixed tank capacitance was trimmed on the extraction to bring 3.0 GHz near code 32 at tt.

The osc bench (`benches/osc.py`) measures the extracted oscillator loaded by its next stages, with
vctrl through the filter's R3 and C3. The figures below are from the CI run; the start-up gains come from the startup bench on the same rig:

| Figure | tt | ss | ff |
|---|---|---|---|
| Range over the window (codes 63 and 0 at the window edges) | 2.627-3.544 GHz | 2.543-3.535 GHz | 2.703-3.514 GHz |
| Codes in use | 27-39 | 22-32 | 30-44 |
| Least overlap of adjacent codes | 50.6 MHz | 41.1 MHz | 52.7 MHz |
| Kvco mean over the codes in use, and largest deviation | -100.2 MHz/V, 5.7 % | -90.8 MHz/V, 6.4 % | -102.2 MHz/V, 7.9 % |
| Step between codes, mean and spread | 12.8 MHz, 33 % | 15.4 MHz, 32 % | 11.0 MHz, 41 % |
| Start-up loop gain at code 63, high edge; same at -40 C | 5.98; 6.59 | 3.57; 4.04 | 9.22; 9.22 |
| Largest voltage on a 1.8 V device | 1.89 V | 1.77 V | 2.06 V (unmet) |
| Temperature hold, least margin to the window edge, both sides of the search error | +153 mV | -61.3 mV (unmet) | -751.8 mV (unmet) |
| Band coverage, drawn cells alone (`signoff run signoff/oscillator.toml` in CI) | 50.4 MHz | 40.9 MHz | 52.8 MHz |

The core's cross-coupled PMOS sees 2.06 V at ff, over the 1.95 V rating, because a tail-less core
swings about 9 % past its own supply; the row stays open (`doc/notes/core-swing-stress.md`). A code
chosen at -40 C and run at 125 C lands 61.3 mV outside the window at ss. At ff a request 10.6 MHz
under the code chosen cold lies below that code's whole curve at 125 C, which the bench sees now
that it judges both sides of the search error (`doc/notes/oscbench-drift-side.md`), so the binding
row temperature_hold is open at ss and ff.

### What extraction moved

Frequency at the window centre, schematic against extracted, from `make shift-table` (hand runs of
`signoff sim` of the shift and osc benches at each corner; generated by `benches/shift_table.py`,
also as `doc/extraction_shift.rst`). The fixed capacitance was trimmed on the extraction, so the
schematic runs high.

| Code | tt schematic | tt extracted | shift | ss schematic | ss extracted | shift | ff schematic | ff extracted | shift |
|---|---|---|---|---|---|---|---|---|---|
| 0 | 4.043 GHz | 3.519 GHz | -13.0 % | 3.990 GHz | 3.504 GHz | -12.2 % | 4.033 GHz | 3.492 GHz | -13.4 % |
| 8 | 3.804 GHz | 3.361 GHz | -11.6 % | 3.727 GHz | 3.325 GHz | -10.8 % | 3.829 GHz | 3.359 GHz | -12.3 % |
| 16 | 3.603 GHz | 3.224 GHz | -10.5 % | 3.510 GHz | 3.172 GHz | -9.6 % | 3.654 GHz | 3.242 GHz | -11.3 % |
| 24 | 3.431 GHz | 3.102 GHz | -9.6 % | 3.326 GHz | 3.037 GHz | -8.7 % | 3.500 GHz | 3.136 GHz | -10.4 % |
| 32 | 3.281 GHz | 2.993 GHz | -8.8 % | 3.168 GHz | 2.918 GHz | -7.9 % | 3.364 GHz | 3.040 GHz | -9.6 % |
| 40 | 3.149 GHz | 2.894 GHz | -8.1 % | 3.031 GHz | 2.812 GHz | -7.2 % | 3.243 GHz | 2.952 GHz | -9.0 % |
| 48 | 3.032 GHz | 2.805 GHz | -7.5 % | 2.910 GHz | 2.717 GHz | -6.6 % | 3.134 GHz | 2.871 GHz | -8.4 % |
| 56 | 2.927 GHz | 2.723 GHz | -7.0 % | 2.803 GHz | 2.631 GHz | -6.1 % | 3.035 GHz | 2.797 GHz | -7.8 % |
| 63 | 2.844 GHz | 2.660 GHz | -6.5 % | 2.718 GHz | 2.564 GHz | -5.7 % | 2.956 GHz | 2.739 GHz | -7.3 % |
| Kvco spread | 4.6 % | 5.7 % |  | 5.8 % | 6.4 % |  | 4.7 % | 7.9 % |  |

## Running

The project needs the SKY130 PDK under `$PDK_ROOT`, ngspice, xschem, Icarus Verilog, Verilator,
Magic, Netgen, KLayout, Yosys, OpenROAD with its flow scripts under `$FLOW_HOME`, and `signoff`,
the project's sign-off command. Only a `signoff run` whose last line reads
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list of
open items, `signoff/pending`. Python packages (NumPy, SciPy, Matplotlib, pytest and cocotb) are
in `requirements.txt`.

On a fresh machine, the first command runs the transistor bench at N = 30 (started in lock at the
typical corner, printing the divider count, the sign of the pump's correction, each cycle's charge
and the oscillator's response), and the second runs the tests:

    main: python3 -m pip install -r requirements.txt && make loop
    tests: python3 -m pip install -r requirements.txt && make test

`.ci/run` builds everything from source, runs the tests and then `signoff run` on each
configuration in `signoff/`, and prints each bench's CPU time and the open items.

The specification gives CI 30 minutes, and CI needs an 8-core machine to come near it. On a
clean clone with 8 cores, the last whole run (commit 49a6758) took 1968 s, over the 30 minutes,
and exited 0: the oscillator's configuration SIGNOFF PASS, and `signoff/dropinsynth.toml` SIGNOFF
OPEN, every failing row on the pending list (device stress at ff, temperature hold at ss and ff,
the four spread-spectrum rows and phase_margin_temperature, not built yet) and all nine faults
caught. The signoff phase used 157.7 CPU minutes against the plan's 250: the specification rows
139.4 (led by the transistor bench at 11.1 to 16.6 a corner, which starts first) and the faults
18.2. The offset bench, with fdiv from the counter's flop, took 20.2 of them against its 13
(`doc/notes/offset-bench-cpu.md`). The runs of c97db68 and bf86b90 before it took 1726 and 1736 s
and 129.9 and 136.4 CPU minutes. The host of these runs was about twice as fast as the one that
ran the CI of 71eef54 (3467 s, 293.2 CPU minutes): the flow, buffer, filter and serializer benches,
which did not change, took about half the CPU they took there. The transistor bench's CPU and the
attempts to cut it are in `doc/notes/transistor-bench-cpu.md`.

On 4 cores or fewer `.ci/run` gives the synthesizer's configuration every core and runs the
oscillator's after it. On two cores the run of 49a6758 would take about 95 minutes by the estimate
(total CPU over two plus the longest bench run), within CI's 120 but over its 30; a clean clone of
8dbf42b run with `taskset -c 6,7` on the slower host took 8689 s (the estimate was 163 minutes) and
exited 0 with the same verdicts. CI therefore needs 8 cores. No bench starts processes side by side, and CI prints each bench's CPU at
each corner from the bench's own CPU line, each fault's CPU, and the specification and fault
phases' wall time.
`signoff/pending` lists every bench over its CPU target.

The offset bench drives fdiv from the main counter's output flop (the kit's dfxtp_2) with the
top's loads, and holds the pump node at the pump's own calibration level as well as at the window's
centre and edges. At the PFD pin the flop's edge takes 257, 307 and 235 ps from 10 to 90 % at tt,
ss and ff, against the reference's 80 ps, so each PFD input is a skewed lvt inverter that trips
early on a slow edge (`doc/notes/pfd-divider-edge.md`). static_phase_nominal holds by 0.2 ps at ss
and 0.5 ps at ff, both at the calibration level. In the hand runs of `signoff sim` on c63b23e of
every bench that the PFD reaches, every row holds at every corner, and these figures moved by more
than 1 %: model_agreement 14.75, 9.27, 18.38 to 15.11, 9.47, 16.30 %, the settling time at tt 2.79
to 3.16 us, loop_bandwidth at tt and ss 578.5, 519.8 to 560.4, 512.6 kHz (the pump's slope near
lock at tt 125.9 to 121.7 uA), the transistor run's worst-cycle charge share 0.38, 0.58, 0.23 to
0.06, 0.14, 0.17, and the lock window's early edge at tt 1.01 to 0.99 ns.

Since the CI run of 71eef54 every bench simulates the kit's standard cells from their extracted
layout (`doc/notes/divider-counter-slow-corner.md`, `doc/notes/pfd-reset-extracted-cells.md`).
On the first cut's counters the divider then gave no fdiv edge at ss, so the main and swallow
counters were redrawn, and the PFD's reset line was retuned, since four extracted inverters gave
442 ps at ss. In the hand runs of `signoff sim` on be905ae and c3a154f every row still holds at
every corner, the CI run of c97db68 printed the same worst figures (for example pfd_reset_pulse
389.6 ps, model_agreement 18.38 %, loop_bandwidth 623.3 kHz, static_phase 33.95 ps, power
19.88 mW), and these figures moved by more than 1 %:
- pfd_reset_pulse 253, 329, 206 to 297, 390, 239 ps; the reset line's gate load sets the pump's
  slope near lock, which sets model_agreement at ff (11.96, 6.52, 15.14 to 14.75, 9.27, 18.38 %).
- static_phase worst of ten 32.8, 41.6, 27.1 to 23.2, 34.0, 20.6 ps; static_phase_nominal 10.2,
  11.0, 10.0 to 13.0, 14.7, 12.1 ps; offset_charge_sign 121.5, 97.4, 151.0 to 122.7, 100.0,
  150.5 uA; lock window 0.99/0.97, 1.33, 0.75/0.73 to 1.01, 1.37, 0.77 ns.
- loop_bandwidth at ff 633.4 to 623.3 kHz; jitter 1.43, 1.36, 1.43 to 1.48, 1.42, 1.47 ps (model,
  estimate; the pump and PFD term rose by 6 to 7 % with the longer reset pulse); reference_spur
  -102.5, -105.3, -99.3 to -101.4, -103.6, -97.4 dBc.
- mode_control_loop 1.50, 2.07, 1.19 to 1.16, 1.59, 0.99 periods (mc now comes from a TSPC
  register, and the bench takes the ck edge before the prescaler's q1 rises); power 19.55, 16.37,
  24.47 to 19.88, 16.67, 24.83 mW; the transistor run's worst-cycle charge share 0.31, 0.46, 0.18
  to 0.38, 0.58, 0.23 and its response ratio 0.883, 0.918, 0.921 to 0.866, 0.927, 0.974.
- The transistor bench took 10.3, 9.0 and 13.9 CPU minutes in the CI run of c97db68, against
  25.1, 24.7 and 31.5 in the CI run of 71eef54, mostly because that CI's host was about twice as
  fast (the unchanged flow bench took 6.8 CPU minutes against 14.9).

Against the CI run of 69f4f4e, the model, osc, spur and offset_nominal benches printed the same
figures to their last digit. The figures of the split loop moved by design: the transistor run now
sits at the code nearest 3.000 GHz (32 at tt, where 30 was chosen for N = 30.25), so its power rose
by 0.5 to 0.6 %, and the settling run stops once settled, so its mean error and drift are taken over
spans that end at 4.5 to 7.0 us instead of 12 us. model_agreement moved from 11.8, 6.7 and 14.5 %
to 11.96, 6.52 and 15.14 %. The settling deck now uses KLU with device bypass, which moves its
divided edges by up to 3 ps, and at tt a run of the old deck against the new one traced the change
(11.79 against 11.96 %) to the bypass. At ss and ff the cause was not separated.

A release check of the drawn oscillator, `signoff run signoff/oscillator.toml --release` on a
clean clone of f27a975, gave SIGNOFF PASS (DRC, LVS, extraction, band coverage and the layout
fault). The release check of `signoff/dropinsynth.toml` has not been run, and `release_run` in
`signoff/pending` says so.

| Target | What it does |
|---|---|
| `make netlists` | netlists every leaf cell from its schematic into `build/xschem/` |
| `make rtl` | compiles the logic, the modulator and their testbenches |
| `make mash` | runs the modulator's self-checking testbench |
| `make logic` | runs the logic bench (the RTL in Icarus under cocotb, closed around the plant model) and the reset test |
| `make model` | the model bench at tt: every block measured, then the model's figures |
| `make flow` | the stock OpenROAD flow on the logic into `build/flow/` (`doc/logic_flow.rst`) |
| `make loop` | the transistor bench (ten cycles of the whole top at N = 30) at tt, outside signoff |
| `make test` | the modulator's testbench, lint of all RTL, and the pytest tests |
| `make layout` | runs the three Magic scripts into `build/layout/` |
| `make layout-plots` | the layout plots in `doc/` ($PYTHON_EXE with the klayout module) |
| `make -j 8 shift-table` | the osc and shift benches at three corners, schematic and extracted, and the table of what extraction moved |
| `make plots` | the plots in `doc/` from the last `signoff run` |

## Plots

- `doc/loop_settling.png`: vctrl and the phase error of the settling run at tt, with the model's
  response to the same step.
- `doc/loop_transistor.png`: reference, divided clock and the pump's current in the transistor run at tt.
- `doc/tuning_corners.png`: tuning curves of all 64 codes at tt, ss and ff (model bench).
- `doc/phase_noise.png`: output phase noise by source at the corner with the most jitter (model, estimate).

- `doc/layout_vco_core.png`, `doc/layout_cap_bank.png`, `doc/layout_varactor_bank.png`: the drawn
  cells, from `layout/plot_layout.py` (`make layout-plots`).

Each names its run on the plot: the loop plots come from the CI run of db1a25e (settling and
transistor benches at tt), the tuning and phase-noise plots from the CI run of d67c0a0 on the
extracted oscillator (phase noise at ff, the corner with the most jitter).
`benches/plot_loop.py`, `benches/plot_tuning.py` and `benches/plot_noise.py` generate them
(`make plots RUNS=... RUN_NAME=...`).

## Documents

- `doc/design_review.rst`: the findings of the design reviews and the test or run that covers each.
- `doc/corners.rst`: the block benches at the corners and at the crossings of the specification's ranges.
- `doc/logic.rst`: the control logic, its registers and its bench.
- `doc/extraction_shift.rst`: what extraction moved, code by code (generated).
- `doc/notes/`: one note for each design failure met, with its cause and fix.

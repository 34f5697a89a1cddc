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

RESULTS_TABLE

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

`.ci/run` builds everything from source, runs the tests and then `signoff run` on each
configuration in `signoff/`, and prints the open items.

| Target | What it does |
|---|---|
| `make netlists` | netlists every leaf cell from its schematic into `build/xschem/` |
| `make rtl` | compiles the modulator and its testbenches |
| `make mash` | runs the modulator's self-checking testbench |
| `make loop` | the transistor run at N = 30 at tt, outside signoff |
| `make test` | the tests of the measurement code, the netlist check and the modulator |
| `make plots` | the plots in `doc/` from the last loop run |

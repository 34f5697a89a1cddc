# Divider: counters at the slow corner

With the kit cells simulated from their extracted layout, the divider stopped dividing at ss (1.71 V, 125 C) at 3.00 GHz. The main counter stepped 7, 6, 5, 4 and back to 7, because the decrement into bit 2 went through or2_1, xnor2_1 and mux2_1 before the flip-flop, and that chain does not settle within a po period of 1.31 to 1.37 ns. The kit's or2_1 and mux2_1 are each two stages with a slow falling output, so the path was five stages deep after the register.

Once that was mended, the mode-control loop failed next. The swallow counter's mc register was a dfxtp_1, and at ss 3.0 GHz mc followed the ck edge that raises po by 2.70 oscillator periods (388 ps to po, 510 ps more to mc). The prescaler takes mc only within about 2.1 to 2.5 periods, so every S above 0 swallowed one cycle too few (counts 28, 28, 29, 30, 32).

## Fix in the counters

Every D input of both counters is at most one gate and the load select away from a register output:

- The load select is a mux2i_1 (one inverting stage), with P or S inverted by a static gate on its other input.
- The borrows into bits 2 and 3 are registered one cycle ahead (z2, z3), so bits 2 and 3 need a single xnor2_1 and no carry chain is left.
- The count of 2 is decoded by a nand4_1 (four series nfets) in place of the nor4b_1 (four series pfets).

A cycle model of both versions gives the same load, fdiv and mc sequences for every P from 0 to 15 and every S, from every power-up state of the registers. At P = 2 both versions can start with load stuck high, which cannot happen at P = 7 or 8. The TSPC registers below keep the same logic (mc and load are still their D inputs one po edge later), so the model still holds.

## Mode-control and load registers

The mc register and the load register are now TSPC flip-flops of the prescaler's kind, clocked by po:

- The input stage is a p-latch (two series pfets of 0.84 um, one nfet of 0.42 um) that follows D while po is low.
- The precharge pfet is the smallest size, because it has half a po period to restore its node.
- The evaluate stack (nfet_01v8 2.4 um) is wider than the output stack (1.1 um in the mc register, 1.3 um in the load register), so the precharged node falls before the output can dip. The output pull-up is 2.0 um.
- Every device is a standard-threshold one. The registers were first built with lvt evaluate and output stacks (1.2 um, and 0.84 and 1.0 um), which the specification keeps to the prescaler and the core (doc/notes/lvt-outside-speed-cells.md).
- The output node is dynamic while po is low, so a static inverter drives the loads. In the load register a second inverter gives both polarities: reload_n (2.0/1.0 um) drives the main counter's six selects, and load (1.5/0.75 um) drives the swallow counter's three.

po runs whenever the oscillator runs, so the dynamic nodes are refreshed every po cycle, as in the prescaler. When the output stays high across a po edge, the dynamic node dips to 1.23 V at ss -40 C (1.31 V at ss, 1.33 V at tt), and mc stays below 15 mV (hand runs of the divider deck at 3.06 GHz, standard-threshold registers).

mc now follows po by 157 to 168 ps at ss and 169 to 172 ps at ss -40 C (it was 510 ps with the kit flip-flop). The load register is there because the main counter missed the step from P = 8 at ss -40 C and 3.4 GHz with a kit flip-flop for the load (dfxtp_1 or dfxbp_2). The kit's clock-to-output time at ss -40 C is 550 to 800 ps, and the select then reached the muxes too late for the next po edge.

The two TSPC registers replace three kit flip-flops (mc, load and reload_n), so po drives nine kit clock pins and two TSPC clocks (3.3 and 3.5 um of gate). In the first cut it drove nine kit clock pins, and in the first pass of this fix twelve. At tt 3.0 GHz po follows ck by 261 ps, against 258 ps in the first pass and 246 ps in the first cut, so the TSPC clocks cost about what the removed kit pins saved. The gain is all on the far side of po, where mc now follows po by 118 ps at tt instead of 388 ps.

## Results

The tables below were measured with the registers' first, lvt stacks. The standard-threshold registers' figures are in doc/notes/lvt-outside-speed-cells.md.

Figures from a copy of the divider testbench with fin as a parameter and the two counters on their own supply, run through `signoff sim` with a private configuration. The loop is split at po, taking the ck edge just before the prescaler's q1 rises as the one that raises po. The testbench's own figure runs about 0.1 period higher than this split (1.62 against 1.52 at ss 3.06 GHz). Its ck edge lies about 30 ps before the crossing in the saved waveform, for a reason we have not traced.

| Corner | fin | Counts 28..32 | ck to po | po to mc | Mode-control loop | Counter current |
|---|---|---|---|---|---|---|
| tt | 3.0 GHz | right | 262 ps | 118 ps | 1.14 periods | 0.275 mA |
| tt | 3.8 GHz | right | 260 ps | 118 ps | 1.44 periods | 0.351 mA |
| ff | 3.8 GHz | right | 213 ps | 84 ps | 1.13 periods | 0.367 mA |
| ss | 3.06 GHz | right | 333 ps | 164 ps | 1.52 periods | 0.272 mA |
| ss | 3.4 GHz | right | 331 ps | 166 ps | 1.69 periods | 0.301 mA |
| ss | 3.8 GHz | right | 327 ps | 166 ps | 1.88 periods | 0.337 mA |
| ss -40 C | 3.06 GHz | right | 332 ps | 161 ps | 1.51 periods | 0.261 mA |
| ss -40 C | 3.4 GHz | right | 333 ps | 162 ps | 1.68 periods | 0.289 mA |
| ss -40 C | 3.6 GHz | 28, 29, 30, then no fdiv | 330 ps | 163 ps | 1.77 periods | 0.303 mA |
| ss -40 C | 3.8 GHz | wrong, P = 7 takes 9 po cycles | 329 ps | 161 ps | 1.86 periods | 0.320 mA |

The current is the average of main and swallow counter supply current from 20 to 80 ns, with P = 7 and S = 0. For comparison, the first cut drew 0.246 mA at tt 3.0 GHz and the first pass of this fix 0.316 mA.

The project's divider testbench (`signoff sim signoff/dropinsynth.toml divider` of c3a154f, whose loop figure takes the ck edge before the prescaler's q1 rises) gave:

| Corner | divider_failures | band_count_errors | band_count_errors at -40 C | mode_loop_periods | cal_error | cal_count |
|---|---|---|---|---|---|---|
| tt | 0 | 0 | 0 | 1.16 | 0 | 61 |
| ss | 0 | 0 | 0 | 1.59 | 0 | 60 |
| ff | 0 | 0 | 0 | 0.99 | 0 | 60 |

On the first cut's counters the same testbench gave band_count_errors = 10 at ss and at ss -40 C.

## Speed limit at ss -40 C

At ss -40 C the main counter sets the limit. At 3.6 GHz, with P = 7 and S = 3, it steps from 4 to 1 in place of 3. Bit 1 takes m0 through xor2_1 and mux2i_1, and with the kit flip-flop's 600 ps clock-to-output time at this corner the path does not fit in a po period of 1.11 ns. At 3.8 GHz bit 2 (z2 through xnor2_1) misses the same step as well. At 3.6 GHz the counter then wrapped through 0 and 15 into a cycle that skips the count of 2, so no load and no fdiv followed for the rest of the run. Raising this limit needs faster count bits (TSPC count registers, with more load on po), not a change in the decode.

## Tried

- dfxtp_4 for mc: 2.76 periods at ss 3.0 GHz, slightly worse than dfxtp_1.
- Driving all nine selects from a dfxtp_4 load: 2.67 periods at ss, still failing.
- One dfxbp_2 for load and reload_n, which saves a clock pin on po: the step from P = 8 failed at ss -40 C and 3.4 GHz (8 went to 0), because Q_N followed po by 790 ps. The first pass's separate dfxtp_1 for reload_n failed the same way.
- TSPC mc register alone, with the kit load registers: right at ss and ss -40 C at 3.06 GHz (1.62 and 1.54 periods).

## Testbench notes

- The row mode_control_loop allows 3 periods, which is more than the prescaler accepts (about 2.1 to 2.5).
- The testbench took the last ck edge before po as the one that raised it. At ss ck to po is about one oscillator period (330 ps), so the figure could drop by a whole period with a few picoseconds of phase (0.75 and 0.90 periods at ss 3.4 and 3.8 GHz for loops of 1.69 and 1.88). It now takes the last ck edge before the prescaler's q1 rises.
- At ss and 3.06 GHz our copy once read cal_error = -1. The calibration counter's gated clock had a runt pulse of 0.86 V when the gate closed as po rose, which the testbench counts as an edge (the threshold is VDD/2) and the counter does not.

# Logic flow: setup at the slow corner

The first run missed setup by 3.00 ns after clock tree synthesis, at the slow corner (ss, 100 °C, 1.60 V Liberty, 5 % late derate), and the repair steps could not close it. Two paths set the figure, and both are long combinational chains in the RTL rather than placement or wiring:

- In the reference domain, the count target (NINT and NFRAC through two adders in synth_ctrl) passes the window mux, the band search's subtractors and comparators, the choice between the two neighbours and the reach comparison before it reaches timer, hold or phase. In attempt 3 below the path crosses about 20 cells and takes 12.5 ns at the slow corner against a 10 ns period.
- In the fdiv domain, the modulator's first 17-bit sum feeds the second accumulator's carry, and the two carries feed the ratio adder before div_p and div_s. This takes about 8.5 ns against the 7.4 ns period of the fastest fdiv.

We made three recorded attempts on the synthesis settings, each taken to clock tree synthesis with the same floorplan and margins. The slacks are the flow's own worst setup slack after clock tree synthesis.

| Attempt | Synthesis | Worst setup slack (ns) |
|---|---|---|
| 0 | Platform adder map (full-adder cells) | -3.00 |
| 1 | Adder map off | -4.57 |
| 2 | Adder map off, wrapped operators (prefix adders the resizer can swap) | -4.30 |
| 3 | Adder map off, synthesis by module (SYNTH_HIERARCHICAL) | -2.82 |

With the adder map off, ABC folds the adders back into chains of majority gates, so the modulator got slower. The wrapped operators helped the modulator (-1.95 ns) and hurt the band search (-4.33 ns), in a timing run on the same database. Two side runs, synthesis by module with wrapped operators (-3.56 ns) and with the adder map (-3.29 ns), were no better. The flow keeps attempt 3. After routing it gives -2.86 ns in the reference domain, -1.22 ns in the fdiv domain and -0.97 ns on the bound of the NFRAC crossing into the modulator, which runs through the same adders.

No flow setting we found recovers 3 ns, and the constraints and the derate are not eased. The fix belongs in the RTL, and each change below adds one register stage where the protocol can take one more cycle:

- Register target_short and target_long in synth_ctrl. They change only on a register write.
- In band_search, register above, below and the neighbour choice one cycle before they are used. cal_count is static once the gate has closed, so READ_DELAY can grow by one cycle to cover the extra stage.
- In mash11, register the two carries (or feed the second accumulator from acc1) so that the ratio adder starts from flops. The divider loads P and S only at the start of its next count.

A private copy of the RTL with these three changes (READ_DELAY raised to 3 so that the registered comparisons still see a count closed for two cycles, and the modulator's output one fdiv cycle later) went through the same flow settings to routing with a worst setup slack of +0.11 ns, hold +0.07 ns, no routing or antenna violations and 1,813 cells. The modulator's two chained accumulators then set the figure. In a scratch copy of the logic bench every closed-loop case of that RTL passed. The modulator testbench's exact window sums were off by one count in three of its checks, because the output comes one fdiv cycle later, so its windows need the same one-cycle shift.

The three changes are now in the RTL, with the modulator testbench's windows shifted by one cycle. The logic bench passes every case with them (search error 6.9 MHz at worst, lock in 10.67 us), and the flow bench under signoff gives +0.11 ns of setup slack and +0.07 ns of hold slack at the worse corner, with no routing or antenna violations.

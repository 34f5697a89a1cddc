# Divider: charge sharing in the TSPC input stage

The first prescaler divided by 4 instead of 5 at 2.3 GHz with mc high at tt, while 2.6 GHz and above divided correctly. The clock pfet of each input stage was at the supply end of its stack, so while ck was high the stack's inner nodes stayed charged and, when q3 fell on the same edge, shared charge onto x1 and flipped FF1 late in the high half-cycle. The low-frequency end failed first because the high half-cycle is longest there. We moved the clock pfet next to the output node in all three input stacks, so x1, x2 and x3 are isolated while ck is high, and every point from 2.3 to 4.5 GHz then divided correctly.

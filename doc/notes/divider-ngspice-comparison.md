# Divider: comparison operators in ngspice control scripts

In the first prescaler testbench, `let above = v(po) > half` returned the raw waveform, and the edge count came out fractional. In a `let` line, ngspice reads `>` as output redirection and writes a file named after the right operand, so the comparison is never evaluated. The testbenches use `gt`, `lt` and `ge` instead.

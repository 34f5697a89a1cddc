# Icarus $isunknown on a concatenation

The first run of the modulator testbench failed every reset check, although the printed outputs were the expected nint. Icarus Verilog 13 returns 1 from `$isunknown({div_p, div_s})` when both operands are variables, even with no x or z bit in them (`$isunknown` on each vector alone returns 0). We now apply `$isunknown` to a vector that is assigned from the concatenation (`ratio` in the testbench), and the reset checks pass.

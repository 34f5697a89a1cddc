# Oscillator: tank short of capacitance

The first netlist ran at 3.94 GHz at code 32 and 5.5 GHz at code 0, because the core, bank, varactors and loads add up to only about 0.45 pF at code 0 while the 2 nH coil needs about 1.1 pF there. The bank's 63 steps of 12.5 fF already span the range, so the missing part is fixed. We added a fixed MIM pair across the tank in cap_bank (2 x 170 fF) and trimmed it after the core was widened, which puts code 32 at 3.0 GHz at the window centre.

# Core: device voltage at the fast corner

In the cross-coupled pairs the gate-drain voltage of every device is the full differential swing. A core without a tail swings slightly beyond its own supply (by about 9 % here), so at ff (1.89 V, -40 C) the swing reaches 2.06 V at code 0 and 2.00 V at code 32, which is up to 0.11 V over the 1.95 V rating. The NMOS drain-source voltage also reaches 2.03 V at code 0. At tt the largest voltage across any core device is 1.90 V and at ss it is 1.76 V (1.77 V at -40 C), all at code 0. The first cut reached 2.10 V at ff.

The core cannot fix this on its own. A thick-oxide pair would carry the swing but with several times the capacitance, and a series resistor or switch would become the tail that the topology leaves out. The supply must come down instead. On the extracted core at ff, code 0, a vdd_osc of 1.80 V gives 1.95 V of swing, 1.78 V gives 1.93 V and 1.75 V gives 1.89 V. A regulated vdd_osc held at about 1.75 V would therefore clear the rating and would also remove most of the supply pushing. The cost is at the slow corner, where every 0.1 V below 1.71 V comes straight off the start-up overdrive. This stays open until the supply of the oscillator domain is decided.

Figures are from the private oscillator deck described in the note on start-up margin when slow and cold, over 20 ns, with the largest value taken over every terminal pair of the four core devices after the first 6 ns.

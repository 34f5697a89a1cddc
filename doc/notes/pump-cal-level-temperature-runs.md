# Temperature runs inside one deck

The pump bench reads the calibration level at -40, 40 and 125 C from op runs in its control block, with `option temp=` before each. In the first trial deck every op was followed by `reset`, and all three temperatures gave the same level to the last digit. `reset` reloads the circuit with its own temperature (the `.temp` line, or the default), so it undid `option temp`. The deck now sets the temperature and runs op with no reset in between, and the models are evaluated again at each op. The temperature then stays set for any later analysis, so these runs come last in the deck.

At ss (125 C) and ff (-40 C) one of the op runs repeats the corner's own temperature. It agrees within about 0.1 mV with the level read in the transient run at the corner's temperature, which is how the in-deck runs are checked. A separate run of a short deck at tt with signoff setting -40 C gives 1.1831 V, the same as the pump bench's op run at -40 C.

Note also that the kit's pnp_05v5 subcircuits take their device count from `m`. Their `mult` parameter only scales the mismatch, so a trial deck with `mult=16` alone simulated one device. The symbol writes both, so the schematic is not affected.

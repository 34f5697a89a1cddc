# Output buffer: no tail headroom with the tank on the gates

The first CML stage took tp and tn straight onto the pair's gates at the tank's common mode (0.9 V at tt). At the operating point the tail node sat at 12 mV and the stage carried about 0.1 mA of its 1 mA, so the outputs hung 28 mV below VDD and clk_out stopped toggling within a few nanoseconds. The cause is the nfet_01v8 threshold, which is near 0.6 V at L 0.15 (47 uA/um at a 0.9 V gate), so a pair at VDD/2 leaves nothing for the tail. The tank is now coupled through 100 fF MIM capacitors and the gates are biased from a replica of the pair at a tenth of its width above a 6 kohm res_high_po. The tail node then sits at 0.34 V at tt, 0.38 V at ss and 0.32 V at ff.

# Divider: tank buffer too weak at the slow corner

With a 1 µm/0.5 µm first inverter and a 4 µm/2 µm clock driver, ck swung only from 0.83 V to 1.61 V at 4.1 GHz at ss and the prescaler stopped counting. The chain was sized for a light clock load, but the prescaler's clock pins add up to about 30 fF. The small-signal tank load was only 0.9 fF, so we raised the first inverter to 3 µm/1.5 µm, tapered the next two to 6/3 and 12/6, and enlarged the coupling capacitor to 7 µm by 7 µm, which restored a full-swing clock at ss.

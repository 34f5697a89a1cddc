# Cascode bias diodes

The first cascode bias diodes were sized by guess. The NMOS one (W = 1, L = 4) put the sinks at 0.42 V above vss, which used up the headroom at the low window edge. The PMOS one (W = 2, L = 2) could not pass 10 uA with the 1 V threshold of pfet_01v8, so its gate line fell to 0.05 V and the down sources ran in triode with 0.1 V across them. We resized them to W = 1, L = 1.5 and W = 4, L = 1, which puts both the sinks and the sources about 0.2 V from their rail.

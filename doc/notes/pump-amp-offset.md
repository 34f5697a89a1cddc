# Amplifier offset at the window edges

With L = 0.5 um input pairs and L = 1 um mirror loads the follower was 21 mV off at the low edge and 12 mV off at the high edge at tt, and about 1 mV at the centre. The error grew with the distance from the centre, so it was finite gain (about 60), and at the low edge the NMOS mirror load was close to triode with the output at 0.4 V. Making the loads longer alone made it worse. We went to L = 2 um for the pairs and loads and widened the loads so that they stay saturated, which brought the offset to about 5 mV at both edges.

# Model bench: pump DC sweep under signoff

The pump's static deck swept the held vctrl in 91 steps of 11 mV. Under signoff, which runs ngspice in its HSPICE-compatible mode for SKY130, each DC point of this rig costs about 0.9 s of CPU against 0.02 s in the default mode, so the deck took 82 s alone and 6 minutes or more on the loaded CI machine. In one CI run it passed its 10-minute limit at ff and took the phase margin, jitter and two stretch rows with it.

The figures taken from this sweep are Icp at the window centre and the worst up/down mismatch over the window, and both currents are smooth in vctrl. The sweep now has 21 points (50 mV at 1.8 V), which keeps both ends of the window and the centre.

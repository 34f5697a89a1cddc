# Oscillator: band centre after the new core and extraction

With the lvt core, the redrawn bank and varactors, and the three cells extracted, the osc bench at tt put the codes in use at 3 to 15 instead of near 32. The range at the window centre fell to 2.44 to 3.13 GHz, and Kvco over the codes in use fell to -68 MHz/V, because the compensation varactors of the low bands are mostly parked. The new core adds about 70 fF across the tank in its devices and about 70 fF in its own wiring, and the extracted bank and varactors add their buses.

The fixed MIM pair in cap_bank (CF1 and CF2, each across the tank) was 2 x 170 fF. We cut each to 4.0 x 4.0 um (about 35 fF), which gives back about 270 fF. In hand runs of the osc bench on the extraction the codes in use are then 27 to 39 at tt, 22 to 32 at ss and 30 to 44 at ff, with Kvco of -100, -91 and -102 MHz/V and a spread of 5.7, 6.4 and 7.9 %.

.subckt coil tp tn vss

* SERIES BRANCH
* 2.0 nH differential, 3.77 ohm for Q = 10 at 3 GHz
lseries tp mid 2.0n
rseries mid tn 3.77

* OXIDE AND SUBSTRATE
* Estimates for a symmetric spiral of about 150 um on the top metal, not taken from a field solver.
* About 80 fF of winding over the substrate, split between the two ends.
cox_p tp sub_p 40f
rsub_p sub_p vss 500
cox_n tn sub_n 40f
rsub_n sub_n vss 500

.ends coil

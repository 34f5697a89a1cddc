.subckt oscillator tp tn vctrl band0 band1 band2 band3 band4 band5 vdd vss

xcoil tp tn vss coil
xcore tp tn vdd vss vco_core
xbank tp tn band0 band1 band2 t1 t2 t3 t4 t5 t6 t7 vdd vss cap_bank
xdecoder band3 band4 band5 t1 t2 t3 t4 t5 t6 t7 vdd vss band_decoder
xvaractor tp tn vctrl t1 t2 t3 t4 t5 t6 t7 vdd vss varactor_bank

* WIRE LOADS
* Tank routing between coil, core, bank and varactors, estimated until the block is drawn
cwire_p tp vss 12f
cwire_n tn vss 12f

.ends oscillator

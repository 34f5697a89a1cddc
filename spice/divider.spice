* multi-modulus divider, N = 4P + S, and calibration counter

.subckt divider tp tn div_p0 div_p1 div_p2 div_p3 div_s0 div_s1 cal_gate
+ cal_count0 cal_count1 cal_count2 cal_count3 cal_count4 cal_count5 cal_count6 cal_count7
+ cal_count8 cal_count9 cal_count10 fdiv vdd vss

* TANK BUFFER AND PRESCALER
xbuf tp tn ck vdd vss div_buffer
xpre ck mc po vdd vss prescaler

* PULSE-SWALLOW COUNTERS
xmain po div_p0 div_p1 div_p2 div_p3 load fdiv vdd vss main_counter
xswallow po load div_s0 div_s1 mc vdd vss swallow_counter

* CALIBRATION COUNTER
xcal po cal_gate cal_count0 cal_count1 cal_count2 cal_count3 cal_count4 cal_count5
+ cal_count6 cal_count7 cal_count8 cal_count9 cal_count10 vdd vss cal_counter

* WIRE LOADS, ESTIMATES
cwire_ck ck vss 5f     $ estimate, buffer next to the prescaler
cwire_po po vss 15f    $ estimate, po routed to three counters
cwire_mc mc vss 4f     $ estimate, swallow counter back to the prescaler
cwire_load load vss 4f $ estimate, main counter to swallow counter
cwire_fdiv fdiv vss 5f $ estimate, to the block edge
.ends divider

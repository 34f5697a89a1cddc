wrdata test case: a 1.8 V supply into 180 ohm and a 1 V/ns ramp
vdd s 0 1.8
rl s 0 180
va a 0 pwl(0 0 1n 1)
ra a 0 1k
.control
set num_threads=1
tran 50p 1n
wrdata wrdata_pair.txt v(a) i(vdd)
set wr_vecnames
set wr_singlescale
wrdata wrdata_single.txt v(a) i(vdd)
.endc
.end

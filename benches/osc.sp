Oscillator at one code and control voltage
.include $ROOT/spice/coil.spice
.include $ROOT/spice/oscillator.spice
.param code=32 vc={vdd/2}

* SUPPLY, CONTROL AND CODE
vdd vdd 0 {vdd}
vctrl vctrl 0 {vc}
vband0 band0 0 {vdd*(floor(code/1)-2*floor(code/2))}
vband1 band1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vband2 band2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vband3 band3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vband4 band4 0 {vdd*(floor(code/16)-2*floor(code/32))}
vband5 band5 0 {vdd*(floor(code/32)-2*floor(code/64))}

xosc tp tn vctrl band0 band1 band2 band3 band4 band5 vdd 0 oscillator

* LOADS
* Next stages, estimated until they exist (15 fF for the divider buffer, 25 fF for the CML input)
cdiv_p tp 0 15f
cdiv_n tn 0 15f
ccml_p tp 0 25f
ccml_n tn 0 25f

* START-UP PROBE
* Zero in the transient. The AC current into the tank and a separate copy of the core held at the tank's
* common mode give the tank conductance and the core's negative conductance at the balanced bias point.
iprobe tn tp dc 0 ac 1
vdd_copy vdd_copy 0 {vdd}
vcopy_p copy_p 0 dc {vdd/2} ac 0.5
vcopy_n copy_n 0 dc {vdd/2} ac 0.5 180
xcopy copy_p copy_n vdd_copy 0 vco_core

* Held during the operating point only, without uic. The coil then carries about 48 mA at t = 0,
* which starts the tank at full swing while every bias node sits at its DC value.
.ic v(tp)={vdd/2+0.09} v(tn)={vdd/2-0.09}

.control
set num_threads=1
option method=trap

* START-UP LOOP GAIN
op
let common = v(tp)
alter vcopy_p dc = common
alter vcopy_n dc = common
ac lin 401 1.5g 4.5g
let y_tank = 1/(v(tp)-v(tn))
let y_core = (i(vcopy_n)-i(vcopy_p))/2
let y_im = imag(y_tank)
let y_re = real(y_tank)
let core_re = real(y_core)
meas ac f_small when y_im=0 cross=1
meas ac g_total find y_re at=f_small
meas ac g_core find core_re at=f_small
let loop_gain = -g_core/(g_total-g_core)
print loop_gain

* CONTROL NODE LOAD
alter iprobe ac = 0
alter vcopy_p ac = 0
alter vcopy_n ac = 0
alter vctrl ac = 1
ac lin 1 1meg 1meg
let vctrl_pf = imag(-i(vctrl))/(2*pi*1e6)*1e12
print vctrl_pf

* OSCILLATION
tran 6p 20n
let vdiff = v(tp)-v(tn)
meas tran t_first when vdiff=0 rise=1 from=5n
meas tran t_last when vdiff=0 rise=31 from=5n
let freq_ghz = 30/(t_last-t_first)/1e9
meas tran swing_v max vdiff from=5n
meas tran tank_max_v max v(tp) from=5n
meas tran tank_min_v min v(tp) from=5n
meas tran supply_a avg i(vdd) from=5n
let core_ma = -supply_a*1e3
print freq_ghz swing_v core_ma tank_max_v tank_min_v
.endc
.end

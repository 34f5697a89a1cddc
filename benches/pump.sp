charge pump bench

* KLU nearly halves the cost of a step of the five rigs and moved no figure by more than 0.1 %.
.options method=trap num_threads=1 klu

* RIG
* Bias, PFD and pump on one supply. The 50 uA cml output is loaded by an
* estimate of the output buffer's input diode (four pfet_01v8 W=4 L=0.5) on its own supply.
.subckt rig ref fdiv pump vsup vbuf iref_b iref_p cml_b cml_d hold0 hold1 pump_en pd
xbias pd iref_b cml_b vsup 0 bias
xdiode cml_d cml_d vbuf vbuf sky130_fd_pr__pfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=4 m=4
xpfd ref fdiv up upb dn dnb vsup 0 pfd
xcp up upb dn dnb pump hold0 hold1 pump_en iref_p vsup 0 charge_pump
.ends

* SOURCES
vbuf vbuf 0 {vdd}
vlow hlow 0 0
vhigh hhigh 0 {vdd}

* Reference and divider edges through 50 ohm. Two reference edges leave UP set,
* the first divider edge resets to idle, the second leaves DN set.
vref refs 0 pwl(0 0 2n 0 2.1n {vdd} 7n {vdd} 7.1n 0 12n 0 12.1n {vdd} 17n {vdd} 17.1n 0)
vfdiv fdivs 0 pwl(0 0 45n 0 45.1n {vdd} 50n {vdd} 50.1n 0 90n 0 90.1n {vdd} 95n {vdd} 95.1n 0)
rref refs ref 50
rfdiv fdivs fdiv 50

* CURRENT RIGS, pump held at the window centre and edges
vsupc supc 0 {vdd}
vwinc pumpc 0 {vdd/2}
xc ref fdiv pumpc supc vbuf ibc ipc cbc cdc hlow hlow hhigh hlow rig
vic ipc ibc 0
vcc cdc cbc 0

vsupl supl 0 {vdd}
vwinl pumpl 0 0.4
xl ref fdiv pumpl supl vbuf ibl ipl cbl cdl hlow hlow hhigh hlow rig
vil ipl ibl 0
vcl cdl cbl 0

vsuph suph 0 {vdd}
vwinh pumph 0 {vdd-0.4}
xh ref fdiv pumph suph vbuf ibh iph cbh cdh hlow hlow hhigh hlow rig
vih iph ibh 0
vch cdh cbh 0

* R2 REPLICA
* Same geometry as the filter's R2, 0.1 V across it, read at this corner.
vr2 r2a 0 0.1
xr2 0 r2a 0 sky130_fd_pr__res_high_po_1p41 L=40.52 mult=1 m=1

* POWER-DOWN RIG
vsupp supp 0 {vdd}
vwinp pumpp 0 {vdd/2}
xp ref fdiv pumpp supp vbuf ibp ipp cbp cdp hlow hlow hhigh hhigh rig
vip ipp ibp 0
vcp cdp cbp 0

* HOLD RIG
* Supply ramps over 10 us, then hold steps through calibration level, low edge and high edge
* with the loop filter and an estimate of the varactor load on vctrl. Each step lasts
* 20 us because the filter's zero capacitor settles through R2 in about 2 us a time constant.
vsupr supr 0 pwl(0 0 10u {vdd})
vh0 h0 0 pwl(0 0 11u 0 11.01u {vdd} 31u {vdd} 31.01u 0 51u 0 51.01u {vdd})
vh1 h1 0 pwl(0 0 31u 0 31.01u {vdd})
ven en 0 pwl(0 0 10u {vdd})
rgnd refr 0 50
xr refr refr pumpr supr vbuf ibr ipr cbr cdr h0 h1 en hlow rig
vir ipr ibr 0
vcr cdr cbr 0
xfilter pumpr vctrl 0 loop_filter
cvar vctrl 0 1p

.control
set num_threads=1

* CURRENTS AND OFFSET
tran 20p 140n 0 0.2n
let run_end = time[length(time) - 1]
if run_end lt 125e-9
  echo "Error: the run ends at $&run_end s, before its last window at 125 ns"
  quit 1
end
let sink_c = -i(vwinc)
let sink_l = -i(vwinl)
let sink_h = -i(vwinh)
meas tran iup_c avg sink_c from=30e-9 to=40e-9
meas tran iup_l avg sink_l from=30e-9 to=40e-9
meas tran iup_h avg sink_h from=30e-9 to=40e-9
meas tran idn_c avg i(vwinc) from=115e-9 to=125e-9
meas tran idn_l avg i(vwinl) from=115e-9 to=125e-9
meas tran idn_h avg i(vwinh) from=115e-9 to=125e-9
let dump_c = v(xc.xcp.dump)-v(pumpc)
let dump_l = v(xl.xcp.dump)-v(pumpl)
let dump_h = v(xh.xcp.dump)-v(pumph)
meas tran off_c avg dump_c from=78e-9 to=88e-9
meas tran off_l avg dump_l from=78e-9 to=88e-9
meas tran off_h avg dump_h from=78e-9 to=88e-9
let supply_c = -i(vsupc)
meas tran isup avg supply_c from=78e-9 to=88e-9
meas tran iref_run avg i(vic) from=78e-9 to=88e-9
meas tran icml_run avg i(vcc) from=78e-9 to=88e-9
meas tran vref_pin avg v(ipc) from=78e-9 to=88e-9
meas tran vcml_pin avg v(cbc) from=78e-9 to=88e-9
meas tran cal_run avg v(xc.xcp.vcal) from=78e-9 to=88e-9
meas tran supply_run avg v(supc) from=78e-9 to=88e-9
let supply_p = -i(vsupp)
meas tran isup_pd avg supply_p from=78e-9 to=88e-9
meas tran iref_pd avg i(vip) from=78e-9 to=88e-9
meas tran icml_pd avg i(vcp) from=78e-9 to=88e-9

* Match is 100*(Iup-Idn)/mean, signed, and the worst is the one of largest magnitude.
let match_c = 200*(iup_c-idn_c)/(iup_c+idn_c)
let match_l = 200*(iup_l-idn_l)/(iup_l+idn_l)
let match_h = 200*(iup_h-idn_h)/(iup_h+idn_h)
let match_w = match_c
if abs(match_l) > abs(match_w)
  let match_w = match_l
end
if abs(match_h) > abs(match_w)
  let match_w = match_h
end
let off_w = off_c
if abs(off_l) > abs(off_w)
  let off_w = off_l
end
if abs(off_h) > abs(off_w)
  let off_w = off_h
end
meas tran ir2 avg i(vr2) from=30e-9 to=40e-9
let r2_kohm = -0.1/ir2*1e-3
let icp_r2 = (iup_c + idn_c)/2*(-0.1/ir2)
* Icp R2 at tt from this bench (schematic, signoff sim pump --corner tt)
let icp_r2_tt = 0.964
let icp_r2_ratio = icp_r2/icp_r2_tt
let up_ua = iup_c*1e6
let dn_ua = idn_c*1e6
let off_w_mv = off_w*1e3
let off_c_mv = off_c*1e3
let off_l_mv = off_l*1e3
let off_h_mv = off_h*1e3
let supply_ua = isup*1e6
let iref_ua = iref_run*1e6
let cml_ua = icml_run*1e6
echo "icp_up_ua = $&up_ua"
echo "icp_dn_ua = $&dn_ua"
echo "r2_kohm = $&r2_kohm"
echo "icp_r2_v = $&icp_r2"
echo "icp_r2_ratio = $&icp_r2_ratio"
echo "match_center_pct = $&match_c"
echo "match_low_pct = $&match_l"
echo "match_high_pct = $&match_h"
echo "match_worst_pct = $&match_w"
echo "amp_offset_mv = $&off_w_mv"
echo "amp_offset_center_mv = $&off_c_mv"
echo "amp_offset_low_mv = $&off_l_mv"
echo "amp_offset_high_mv = $&off_h_mv"
echo "supply_ua = $&supply_ua"
echo "iref_pump_ua = $&iref_ua"
echo "iref_cml_ua = $&cml_ua"
echo "iref_pin_v = $&vref_pin"
echo "iref_cml_pin_v = $&vcml_pin"
let supply_pd_ua = isup_pd*1e6
let iref_pd_ua = iref_pd*1e6
let cml_pd_ua = icml_pd*1e6
let cal_room = supply_run - cal_run
echo "cal_level_v = $&cal_run"
echo "cal_below_vdd_v = $&cal_room"
echo "pd_supply_ua = $&supply_pd_ua"
echo "pd_iref_pump_ua = $&iref_pd_ua"
echo "pd_iref_cml_ua = $&cml_pd_ua"

* The started levels are the running rig's, carried over as strings because the next
* tran opens a new plot.
set cml_running = "$&cml_ua"
set pump_running = "$&iref_ua"

* START-UP AND HOLD LEVELS
* Device bypass would cut this run by about 40 %, but it let the held node's last millivolts of
* settling pass unevaluated, and a 50 ns step limit cut the settling time at -40 C from 7.9 to
* 1.5 us, so neither is used.
tran 20p 71u 0 20n
let run_end = time[length(time) - 1]
if run_end lt 70.9e-6
  echo "Error: the run ends at $&run_end s, before its last sample at 70.9 us"
  quit 1
end
meas tran iref_ramp avg i(vir) from=10.5e-6 to=11e-6
meas tran icml_ramp avg i(vcr) from=10.5e-6 to=11e-6
meas tran hold_c find v(pumpr) at=30.9e-6
meas tran cal_held find v(xr.xcp.vcal) at=30.9e-6
meas tran hold_l find v(pumpr) at=50.9e-6
meas tran hold_h find v(pumpr) at=70.9e-6
let iref_start = iref_ramp*1e6
let cml_start = icml_ramp*1e6
echo "iref_pump_after_ramp_ua = $&iref_start"
echo "iref_cml_after_ramp_ua = $&cml_start"
let start_ratio_cml = cml_start/$cml_running
let start_ratio_pump = iref_start/$pump_running
echo "start_ratio_cml = $&start_ratio_cml"
echo "start_ratio_pump = $&start_ratio_pump"
let hold_cal_error = (hold_c - cal_held)*1e3
echo "hold_cal_v = $&hold_c"
echo "hold_cal_error_mv = $&hold_cal_error"

* Settling is the last time after the step at 11 us that the pump node is 5 mV or more
* from its value at 30.9 us.
let hold_window = (time gt 11e-6) and (time lt 30.9e-6)
let hold_far = abs(v(pumpr) - hold_c) ge 5e-3
let hold_last = vecmax(time*hold_window*hold_far)
let hold_settle = (hold_last - 11e-6)*1e6
echo "hold_cal_settle_us = $&hold_settle"
echo "hold_low_v = $&hold_l"
echo "hold_high_v = $&hold_h"
meas tran supply_h find v(supr) at=70.9e-6
let hold_room = supply_h - hold_h
echo "hold_high_below_vdd_v = $&hold_room"

* CALIBRATION LEVEL OVER TEMPERATURE
* The temperature stays set after these runs, so they come last. Every op re-evaluates the
* models at the new temperature, and at ss and ff one of them repeats the corner's own.
option temp=-40
op
set cal_cold = "$&v(xc.xcp.vcal)"
set vdd_run = "$&v(supc)"
option temp=40
op
set cal_mid = "$&v(xc.xcp.vcal)"
option temp=125
op
set cal_hot = "$&v(xc.xcp.vcal)"
let cold = $cal_cold
let mid = $cal_mid
let hot = $cal_hot
let vsupply = $vdd_run
let cal_slope = (hot - cold)/165*1e3
let cold_room = vsupply - cold

* Target line, VDD/2 at 40 C and -3.5 mV/C
let error_cold = (cold - vsupply/2 - 0.28)*1e3
let error_mid = (mid - vsupply/2)*1e3
let error_hot = (hot - vsupply/2 + 0.2975)*1e3
let error_w = error_cold
if abs(error_mid) > abs(error_w)
  let error_w = error_mid
end
if abs(error_hot) > abs(error_w)
  let error_w = error_hot
end
echo "cal_cold_v = $&cold"
echo "cal_mid_v = $&mid"
echo "cal_hot_v = $&hot"
echo "cal_cold_below_vdd_v = $&cold_room"
echo "cal_slope_mv_per_c = $&cal_slope"
echo "cal_line_error_mv = $&error_w"

* CPU TIME
* rusage reports elapsed time in this ngspice build, so the kernel's count for this
* process is printed, in a form that is not read as a figure.
shell exec python3 -c "import os; f = open('/proc/%d/stat' % os.getppid()).read().split(); print('ngspice CPU time (seconds): %.2f' % ((int(f[13]) + int(f[14])) / os.sysconf('SC_CLK_TCK')))"
.endc

.end

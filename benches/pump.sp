charge pump bench

* KLU nearly halves the cost of a step and moved no figure by more than 0.1 %.
.options method=trap num_threads=1 klu

* RIG
* Bias, PFD and pump on one supply. The 50 uA cml output is loaded by an
* estimate of the output buffer's input diode (four pfet_01v8 W=4 L=0.5) on its own supply.
.subckt rig ref fdiv pump vsup vbuf iref_b iref_p cml_b cml_d hold0 hold1 pump_en pd
xbias pd iref_b cml_b vsup 0 bias
xdiode cml_d cml_d vbuf vbuf sky130_fd_pr__pfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=4 m=4
xpfd ref fdiv up upb dn dnb vsup 0 pfd
xcp up upb dn dnb pump hold0 hold1 pump_en iref_p vsup 0 charge_pump
* The schematic levels above the kit's cells; signoff supplies each kit cell extracted.
.include $ROOT/build/xschem/pfd.spice
.include $ROOT/build/xschem/charge_pump.spice
.ends

* ONE RIG FOR EVERY RUN
* Every rig in the netlist is evaluated at every step of every run, although each run reads one,
* so one rig serves the start-up, hold, current and op runs in turn. The netlist holds the
* start-up and hold set-up, and the control block alters the sources for the other runs.
vbuf vbuf 0 {vdd}
vsup sup 0 pwl(0 0 10u {vdd})
vh0 h0 0 pwl(0 0 11u 0 11.01u {vdd} 31u {vdd} 31.01u 0 51u 0 51.01u {vdd})
vh1 h1 0 pwl(0 0 31u 0 31.01u {vdd})
vpd pd 0 0
vref refs 0 0
vfdiv fdivs 0 0
rref refs ref 50
rfdiv fdivs fdiv 50
x ref fdiv pump sup vbuf ib ip cb cd h0 h1 sup pd rig
vi ip ib 0
vc cd cb 0

* The pump node sees the loop filter, with an estimate of the varactor load on vctrl, or the
* ideal source vwin, and the side not in use is left on 1 Tohm. vwin sits at 0 V in the hold
* run, because at VDD/2 it charged the unpowered pump node through that path, and gmin and
* source stepping failed in the op at zero supply.
rfilter pump pumpf 1m
xfilter pumpf vctrl 0 loop_filter
cvar vctrl 0 1p
rwin pump pumpw 1e12
vwin pumpw 0 0

* R2 REPLICA
* Same geometry as the filter's R2, 0.1 V across it, read at this corner.
vr2 r2a 0 0.1
xr2 0 r2a 0 sky130_fd_pr__res_high_po_1p41 L=40.52 mult=1 m=1

.control
set num_threads=1

* START-UP AND HOLD LEVELS
* Supply and pump enable ramp over 10 us, then hold steps through calibration level, low edge
* and high edge. Each step lasts 20 us because the filter's zero capacitor settles through R2
* in about 2 us a time constant. Trapezoidal steps longer than 20 ns leave a ringing on vcal
* (31 uV at ss with 40 ns), so this run integrates with gear, whose levels at 40 and 80 ns agree
* with trap at 10 ns. Device bypass is not used, because it let the held node's last millivolts
* of settling pass unevaluated.
option method=gear
tran 20p 71u 0 80n
option method=trap
let run_end = time[length(time) - 1]
if run_end lt 70.9e-6
  echo "Error: the run ends at $&run_end s, before its last sample at 70.9 us"
  quit 1
end
meas tran iref_ramp avg i(vi) from=10.5e-6 to=11e-6
meas tran icml_ramp avg i(vc) from=10.5e-6 to=11e-6
meas tran hold_c find v(pump) at=30.9e-6
meas tran cal_held find v(x.xcp.vcal) at=30.9e-6
meas tran hold_l find v(pump) at=50.9e-6
meas tran hold_h find v(pump) at=70.9e-6
meas tran supply_h find v(sup) at=70.9e-6
let iref_start = iref_ramp*1e6
let cml_start = icml_ramp*1e6
echo "iref_pump_after_ramp_ua = $&iref_start"
echo "iref_cml_after_ramp_ua = $&cml_start"
let hold_cal_error = (hold_c - cal_held)*1e3
echo "hold_cal_v = $&hold_c"
echo "hold_cal_error_mv = $&hold_cal_error"

* Settling is the last time after the step at 11 us that the pump node is 5 mV or more
* from its value at 30.9 us.
let hold_window = (time gt 11e-6) and (time lt 30.9e-6)
let hold_far = abs(v(pump) - hold_c) ge 5e-3
let hold_last = vecmax(time*hold_window*hold_far)
let hold_settle = (hold_last - 11e-6)*1e6
echo "hold_cal_settle_us = $&hold_settle"
echo "hold_low_v = $&hold_l"
echo "hold_high_v = $&hold_h"
let hold_room = supply_h - hold_h
echo "hold_high_below_vdd_v = $&hold_room"

* Each later run opens a new plot, so what they combine with is carried over as strings.
set iref_started = "$&iref_start"
set cml_started = "$&cml_start"
let vsupply = v(vbuf)[0]
let centre = vsupply/2
let high = vsupply - 0.4
set vdd_run = "$&vsupply"
set win_centre = "$&centre"
set win_high = "$&high"

* CURRENT RUNS
* Supply and enable steady, holds low, pump node on vwin. Two reference edges leave UP set,
* the first divider edge resets to idle, the second leaves DN set. Each window point has a run
* of its own from an op, because after a step of vwin the currents took longer than the run to
* settle (the high edge's match at tt read 2.2 % against 0.15 %).
alter @vsup[pwl] = [ 0 $vdd_run 1 $vdd_run ]
alter @vh0[pwl] = [ 0 0 1 0 ]
alter @vh1[pwl] = [ 0 0 1 0 ]
alter rfilter = 1e12
alter rwin = 1m
alter @vref[pwl] = [ 0 0 2n 0 2.1n $vdd_run 7n $vdd_run 7.1n 0 12n 0 12.1n $vdd_run 17n $vdd_run 17.1n 0 ]
alter @vfdiv[pwl] = [ 0 0 45n 0 45.1n $vdd_run 50n $vdd_run 50.1n 0 90n 0 90.1n $vdd_run 95n $vdd_run 95.1n 0 ]

* Match is 100*(Iup-Idn)/mean, signed, and offset is dump less pump in idle.
alter vwin dc = $win_centre
tran 20p 140n 0 0.5n
let run_end = time[length(time) - 1]
if run_end lt 125e-9
  echo "Error: the run ends at $&run_end s, before its last window at 125 ns"
  quit 1
end
let sink = -i(vwin)
let dump = v(x.xcp.dump) - v(pump)
meas tran iup avg sink from=30e-9 to=40e-9
meas tran idn avg i(vwin) from=115e-9 to=125e-9
meas tran offset avg dump from=78e-9 to=88e-9
let match = 200*(iup - idn)/(iup + idn)
set match_c = "$&match"
set off_c = "$&offset"
let supply = -i(vsup)
meas tran isup avg supply from=78e-9 to=88e-9
meas tran iref_run avg i(vi) from=78e-9 to=88e-9
meas tran icml_run avg i(vc) from=78e-9 to=88e-9
meas tran vref_pin avg v(ip) from=78e-9 to=88e-9
meas tran vcml_pin avg v(cb) from=78e-9 to=88e-9
meas tran cal_run avg v(x.xcp.vcal) from=78e-9 to=88e-9
meas tran ir2 avg i(vr2) from=30e-9 to=40e-9
let r2_kohm = -0.1/ir2*1e-3
let icp_r2 = (iup + idn)/2*(-0.1/ir2)
* Icp R2 at tt from this bench (schematic, signoff sim pump --corner tt)
let icp_r2_tt = 0.964
let icp_r2_ratio = icp_r2/icp_r2_tt
let up_ua = iup*1e6
let dn_ua = idn*1e6
echo "icp_up_ua = $&up_ua"
echo "icp_dn_ua = $&dn_ua"
echo "r2_kohm = $&r2_kohm"
echo "icp_r2_v = $&icp_r2"
echo "icp_r2_ratio = $&icp_r2_ratio"
let supply_ua = isup*1e6
let iref_ua = iref_run*1e6
let cml_ua = icml_run*1e6
echo "supply_ua = $&supply_ua"
echo "iref_pump_ua = $&iref_ua"
echo "iref_cml_ua = $&cml_ua"
echo "iref_pin_v = $&vref_pin"
echo "iref_cml_pin_v = $&vcml_pin"
let cal_room = $vdd_run - cal_run
echo "cal_level_v = $&cal_run"
echo "cal_below_vdd_v = $&cal_room"
let start_ratio_cml = $cml_started/cml_ua
let start_ratio_pump = $iref_started/iref_ua
echo "start_ratio_cml = $&start_ratio_cml"
echo "start_ratio_pump = $&start_ratio_pump"

alter vwin dc = 0.4
tran 20p 140n 0 0.5n
let run_end = time[length(time) - 1]
if run_end lt 125e-9
  echo "Error: the run ends at $&run_end s, before its last window at 125 ns"
  quit 1
end
let sink = -i(vwin)
let dump = v(x.xcp.dump) - v(pump)
meas tran iup avg sink from=30e-9 to=40e-9
meas tran idn avg i(vwin) from=115e-9 to=125e-9
meas tran offset avg dump from=78e-9 to=88e-9
let match = 200*(iup - idn)/(iup + idn)
set match_l = "$&match"
set off_l = "$&offset"

alter vwin dc = $win_high
tran 20p 140n 0 0.5n
let run_end = time[length(time) - 1]
if run_end lt 125e-9
  echo "Error: the run ends at $&run_end s, before its last window at 125 ns"
  quit 1
end
let sink = -i(vwin)
let dump = v(x.xcp.dump) - v(pump)
meas tran iup avg sink from=30e-9 to=40e-9
meas tran idn avg i(vwin) from=115e-9 to=125e-9
meas tran offset avg dump from=78e-9 to=88e-9
let match = 200*(iup - idn)/(iup + idn)
set match_h = "$&match"
set off_h = "$&offset"

* WORST MATCH AND OFFSET
* The worst is the one of largest magnitude, with its sign.
let match_c = $match_c
let match_l = $match_l
let match_h = $match_h
let match_w = match_c
if abs(match_l) > abs(match_w)
  let match_w = match_l
end
if abs(match_h) > abs(match_w)
  let match_w = match_h
end
let off_c_mv = $off_c*1e3
let off_l_mv = $off_l*1e3
let off_h_mv = $off_h*1e3
let off_w_mv = off_c_mv
if abs(off_l_mv) > abs(off_w_mv)
  let off_w_mv = off_l_mv
end
if abs(off_h_mv) > abs(off_w_mv)
  let off_w_mv = off_h_mv
end
echo "match_center_pct = $&match_c"
echo "match_low_pct = $&match_l"
echo "match_high_pct = $&match_h"
echo "match_worst_pct = $&match_w"
echo "amp_offset_mv = $&off_w_mv"
echo "amp_offset_center_mv = $&off_c_mv"
echo "amp_offset_low_mv = $&off_l_mv"
echo "amp_offset_high_mv = $&off_h_mv"

* POWER-DOWN
* pd high at the window centre, read in idle after the same edges. An op alone can leave the
* PFD's latches at their metastable point with both outputs high, which drew 9.7 uA against
* 5.3 uA at ss and -40 C.
alter vwin dc = $win_centre
alter vpd dc = $vdd_run
tran 20p 90n 0 0.5n
let run_end = time[length(time) - 1]
if run_end lt 88e-9
  echo "Error: the run ends at $&run_end s, before its last window at 88 ns"
  quit 1
end
let supply = -i(vsup)
meas tran isup_pd avg supply from=78e-9 to=88e-9
meas tran iref_pd avg i(vi) from=78e-9 to=88e-9
meas tran icml_pd avg i(vc) from=78e-9 to=88e-9
let supply_pd_ua = isup_pd*1e6
let iref_pd_ua = iref_pd*1e6
let cml_pd_ua = icml_pd*1e6
echo "pd_supply_ua = $&supply_pd_ua"
echo "pd_iref_pump_ua = $&iref_pd_ua"
echo "pd_iref_cml_ua = $&cml_pd_ua"
alter vpd dc = 0

* CALIBRATION LEVEL OVER TEMPERATURE
* The temperature stays set after these runs, so they come last. Every op re-evaluates the
* models at the new temperature, and at ss and ff one of them repeats the corner's own.
option temp=-40
op
set cal_cold = "$&v(x.xcp.vcal)"
option temp=40
op
set cal_mid = "$&v(x.xcp.vcal)"
option temp=125
op
set cal_hot = "$&v(x.xcp.vcal)"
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

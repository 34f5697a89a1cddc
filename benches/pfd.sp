pfd bench

.options method=trap num_threads=1

* SOURCES
* Reference and divider edges coincide, so every pulse is a reset pulse.
vref refs 0 pulse(0 {vdd} 1n 100p 100p 4.9n 10n)
vfdiv fdivs 0 pulse(0 {vdd} 1n 100p 100p 4.9n 10n)
rref refs ref 50
rfdiv fdivs fdiv 50
vdd vdd 0 {vdd}
vlow hlow 0 0

* PFD, PUMP AND FILTER
xbias hlow iref cml vdd 0 bias
xdiode cml cml vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=4 m=4
xpfd ref fdiv up upb dn dnb vdd 0 pfd
xcp up upb dn dnb pump hlow hlow vdd iref vdd 0 charge_pump
* The schematic levels above the kit's cells; signoff supplies each kit cell extracted.
.include $ROOT/build/xschem/pfd.spice
.include $ROOT/build/xschem/charge_pump.spice
xfilter pump vctrl 0 loop_filter
cvar vctrl 0 1p
.ic v(pump)={vdd/2} v(vctrl)={vdd/2} v(xfilter.zero)={vdd/2}

.tran 2p 40n

.control
set num_threads=1
run

* The measured third cycle must end inside the run.
let run_end = time[length(time) - 1]
if run_end lt 30n
  echo "Error: the run ends at $&run_end s, before the measured cycle ends at 30 ns"
  quit 1
end

* Measured on the third cycle, away from the start-up state. The measures run here rather
* than as .meas lines, because .meas param lines fail when the analysis runs from a control
* block. A measured time keeps only seven digits, so each skew is its own trig and targ pair.
let half = v(vdd)[0]/2
meas tran reset_up trig v(up) val=$&half rise=1 td=20n targ v(up) val=$&half fall=1 td=20n
meas tran reset_dn trig v(dn) val=$&half rise=1 td=20n targ v(dn) val=$&half fall=1 td=20n
meas tran up_rise when v(up)=$&half rise=1 td=20n
meas tran upb_fall when v(upb)=$&half fall=1 td=20n
meas tran up_fall when v(up)=$&half fall=1 td=20n
meas tran upb_rise when v(upb)=$&half rise=1 td=20n
meas tran dn_rise when v(dn)=$&half rise=1 td=20n
meas tran dnb_fall when v(dnb)=$&half fall=1 td=20n
meas tran dn_fall when v(dn)=$&half fall=1 td=20n
meas tran dnb_rise when v(dnb)=$&half rise=1 td=20n
meas tran skew_up_lead trig v(up) val=$&half rise=1 td=20n targ v(upb) val=$&half fall=1 td=20n
meas tran skew_up_trail trig v(up) val=$&half fall=1 td=20n targ v(upb) val=$&half rise=1 td=20n
meas tran skew_dn_lead trig v(dn) val=$&half rise=1 td=20n targ v(dnb) val=$&half fall=1 td=20n
meas tran skew_dn_trail trig v(dn) val=$&half fall=1 td=20n targ v(dnb) val=$&half rise=1 td=20n
meas tran up_dn_offset trig v(up) val=$&half rise=1 td=20n targ v(dn) val=$&half rise=1 td=20n
let reset_ps = (reset_up + reset_dn)*0.5e12
let reset_up_ps = reset_up*1e12
let reset_dn_ps = reset_dn*1e12
let skew_up_lead_ps = skew_up_lead*1e12
let skew_up_trail_ps = skew_up_trail*1e12
let skew_dn_lead_ps = skew_dn_lead*1e12
let skew_dn_trail_ps = skew_dn_trail*1e12
let up_dn_offset_ps = up_dn_offset*1e12
echo "reset_ps = $&reset_ps"
echo "reset_up_ps = $&reset_up_ps"
echo "reset_dn_ps = $&reset_dn_ps"
echo "skew_up_lead_ps = $&skew_up_lead_ps"
echo "skew_up_trail_ps = $&skew_up_trail_ps"
echo "skew_dn_lead_ps = $&skew_dn_lead_ps"
echo "skew_dn_trail_ps = $&skew_dn_trail_ps"
echo "up_dn_offset_ps = $&up_dn_offset_ps"

* CPU TIME
* rusage reports elapsed time in this ngspice build, so the kernel's count for this
* process is printed, in a form that is not read as a figure.
shell exec python3 -c "import os; f = open('/proc/%d/stat' % os.getppid()).read().split(); print('ngspice CPU time (seconds): %.2f' % ((int(f[13]) + int(f[14])) / os.sysconf('SC_CLK_TCK')))"
.endc

.endc

.end

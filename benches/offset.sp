static phase offset of the PFD and pump

* KLU cut the CPU time by about 15 % and moved no figure in its sixth digit.
.options method=trap num_threads=1 klu
.param phase=20p
.param edge=100p

* RIG
* One PFD, pump and bias, so that the runs at the centre and at both window edges,
* and at both phases, see the same mismatch sample. The pump node is held through
* vsense; the filter's C1 holds it within a millivolt over a cycle in lock.
vsupply vdd 0 {vdd}
xbias 0 iref_pump iref_cml vdd 0 bias
xdiode iref_cml iref_cml vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=4 m=4
xpfd ref fdiv up upb dn dnb vdd 0 pfd
xpump up upb dn dnb pump 0 0 vdd iref_pump vdd 0 charge_pump
vsense pump held 0

* WIRE LOADS, ESTIMATES AS ON THE TOP
cwire_up up 0 3f
cwire_dn dn 0 3f
cwire_pump pump 0 10f
cwire_ref ref 0 15f
cwire_fdiv fdiv 0 15f
cwire_iref_pump iref_pump 0 20f

* HELD LEVEL
* The centre first; the control block moves it to the window's edges.
vhold held 0 {vdd/2}

* CLOCKS THROUGH 50 OHM
* The reference rises at 2 ns + k 10 ns. The divided clock leads by {phase} in cycles
* 0 to 3 and lags by {phase} in cycles 4 and 5. Cycles 3 and 5 are integrated. With
* mismatch the operating point can leave the PFD in a state whose recovery still moves
* the charge of cycle 1 by several fC, so three cycles are left to settle.
vref refs 0 pulse(0 {vdd} {2n-edge/2} {edge} {edge} {5n-edge} 10n)
vfdiv fdivs 0 pwl(0 0
+ {2n-phase-edge/2} 0 {2n-phase+edge/2} {vdd} {7n-phase-edge/2} {vdd} {7n-phase+edge/2} 0
+ {12n-phase-edge/2} 0 {12n-phase+edge/2} {vdd} {17n-phase-edge/2} {vdd} {17n-phase+edge/2} 0
+ {22n-phase-edge/2} 0 {22n-phase+edge/2} {vdd} {27n-phase-edge/2} {vdd} {27n-phase+edge/2} 0
+ {32n-phase-edge/2} 0 {32n-phase+edge/2} {vdd} {37n-phase-edge/2} {vdd} {37n-phase+edge/2} 0
+ {42n+phase-edge/2} 0 {42n+phase+edge/2} {vdd} {47n+phase-edge/2} {vdd} {47n+phase+edge/2} 0
+ {52n+phase-edge/2} 0 {52n+phase+edge/2} {vdd} {57n+phase-edge/2} {vdd} {57n+phase+edge/2} 0)
rref refs ref 50
rfdiv fdivs fdiv 50

.control
set num_threads=1

* NET CHARGE INTO THE FILTER
* i(vsense) is the current out of the pump into the held node, so DN gives positive
* charge. A 10 ps step limit keeps the PFD's edges within a few tenths of a ps; at
* 20 ps the offset moved by 2 ps.
* Results are copied into variables, since each tran opens a new plot.
* ngspice clips an integral whose window runs past the end of the run, or returns 0
* for one that starts after it, with no error, so each run is checked against
* the last window and fails with an error line otherwise.
set lead_from = 29n
set lead_to = 39n
set lag_from = 49n
set lag_to = 59n
tran 2p 60n 0 10p
let run_end = time[length(time) - 1]
if run_end lt $lag_to
  echo "Error: the run ends at $&run_end s, before the lagging window's end at $lag_to s"
  quit 1
end
meas tran lead integ i(vsense) from=$lead_from to=$lead_to
meas tran lag integ i(vsense) from=$lag_from to=$lag_to
set lead_c = "$&lead"
set lag_c = "$&lag"
let high = v(vdd)[0] - 0.4
set high = "$&high"
alter vhold dc = 0.4
tran 2p 60n 0 10p
let run_end = time[length(time) - 1]
if run_end lt $lag_to
  echo "Error: the run ends at $&run_end s, before the lagging window's end at $lag_to s"
  quit 1
end
meas tran lead integ i(vsense) from=$lead_from to=$lead_to
meas tran lag integ i(vsense) from=$lag_from to=$lag_to
set lead_l = "$&lead"
set lag_l = "$&lag"
alter vhold dc = $high
tran 2p 60n 0 10p
let run_end = time[length(time) - 1]
if run_end lt $lag_to
  echo "Error: the run ends at $&run_end s, before the lagging window's end at $lag_to s"
  quit 1
end
meas tran lead integ i(vsense) from=$lead_from to=$lead_to
meas tran lag integ i(vsense) from=$lag_from to=$lag_to
set lead_h = "$&lead"
set lag_h = "$&lag"

* ZERO CROSSING
* The offset is the divided clock's edge minus the reference edge at which the net
* charge a cycle is zero, on the straight line between the two phases. span must
* be twice the phase parameter.
let span = 40e-12
let offset_c = 1e12*(-span/2 + span*$lead_c/($lead_c - $lag_c))
let offset_l = 1e12*(-span/2 + span*$lead_l/($lead_l - $lag_l))
let offset_h = 1e12*(-span/2 + span*$lead_h/($lead_h - $lag_h))
let worst = abs(offset_c)
if abs(offset_l) > worst
  let worst = abs(offset_l)
end
if abs(offset_h) > worst
  let worst = abs(offset_h)
end
let lead_fc = 1e15*$lead_c
let lag_fc = 1e15*$lag_c
let gain_ua = 1e6*($lead_c - $lag_c)/span
echo "static_phase_ps = $&worst"
echo "offset_centre_ps = $&offset_c"
echo "offset_low_ps = $&offset_l"
echo "offset_high_ps = $&offset_h"
echo "charge_lead_fc = $&lead_fc"
echo "charge_lag_fc = $&lag_fc"
echo "pump_gain_ua = $&gain_ua"

* CPU TIME
* rusage reports elapsed time in this ngspice build, so the kernel's count for this
* process is printed, in a form that is not read as a figure.
shell exec python3 -c "import os; f = open('/proc/%d/stat' % os.getppid()).read().split(); print('ngspice CPU time (seconds): %.2f' % ((int(f[13]) + int(f[14])) / os.sysconf('SC_CLK_TCK')))"
.endc

.end

static phase offset of the PFD and pump

* The step is set by the truncation error, with the charge tolerance at 1 fC and reltol
* at 1e-4; at the defaults a 100 ps step limit moved the charge a cycle by several fC.
* Direct Newton fails at the operating point, so noopiter starts gmin stepping at once.
.options method=trap num_threads=1 klu reltol=1e-4 chgtol=1e-15 noopiter

* RIG
* One PFD, pump and bias, so that the runs at the centre and at both window edges,
* and at every phase, see the same mismatch sample. The pump node is held through
* vsense; the filter's C1 holds it within a millivolt over a cycle in lock.
vsupply vdd 0 {vdd}
xbias 0 iref_pump iref_cml vdd 0 bias
xdiode iref_cml iref_cml vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=4 m=4
xpfd ref fdiv up upb dn dnb vdd 0 pfd
xpump up upb dn dnb pump 0 0 vdd iref_pump vdd 0 charge_pump
* The schematic levels above the kit's cells; signoff supplies each kit cell extracted.
.include $ROOT/build/xschem/pfd.spice
.include $ROOT/build/xschem/charge_pump.spice
vsense pump held 0

* WIRE LOADS, ESTIMATES AS ON THE TOP
cwire_up up 0 3f
cwire_dn dn 0 3f
cwire_pump pump 0 10f
cwire_ref ref 0 15f
cwire_fdiv fdiv 0 15f
cwire_iref_pump iref_pump 0 20f

* PFD IDLE AT THE OPERATING POINT
* With mismatch the operating point can latch UP, DN or both, and the pump then runs
* until the first edge; the recovery moved the third cycle's charge by 0.2 fC at ss.
* The latches are held in their reset state while the operating point is solved.
.ic v(xpfd.ub)={vdd} v(xpfd.db)={vdd} v(xpfd.a6)={vdd} v(xpfd.b6)={vdd}
+ v(xpfd.a2)=0 v(xpfd.b2)=0 v(xpfd.a7)=0 v(xpfd.b7)=0

* HELD LEVEL
vhold held 0 {vdd/2}

* CLOCKS THROUGH 50 OHM
* The reference rises at 2 ns + k 10 ns. The control block moves the divided clock's
* edges by the phase of each run.
vref refs 0 pulse(0 {vdd} 1.95n 100p 100p 4.9n 10n)
vfdiv fdivs 0 pulse(0 {vdd} 1.95n 100p 100p 4.9n 10n)
rref refs ref 50
rfdiv fdivs fdiv 50

.control
set num_threads=1

* SETTINGS
* Each run holds one phase from the operating point. Phases are the divided clock's edge
* minus the reference edge, so a negative phase is a lead and gives positive charge
* (DN sources). The span's ends start at the row's 80 ps limit and move out by doubling
* until their charges differ in sign, so a zero is never extrapolated; past 1.28 ns
* the deck stops.
let first_reach = 80e-12
let last_reach = 1.28e-9
let supply = @vsupply[dc]
set supply = "$&supply"
compose levels values 0 0.4 0
let levels[0] = supply/2
let levels[2] = supply - 0.4
let zero = vector(3)
let reaches = vector(3)
let charge = vector(9)
let reach = 0
let phase = 0
let phase_chord = 0
let qa = 0
let qb = 0
let qc = 0
let window_from = 0
let window_to = 0

let level = 0
while level lt 3
  let hold = levels[level]
  set hold = "$&hold"
  alter vhold dc = $hold

  * THREE RUNS A LEVEL
  * Runs 0 and 1 are the span's ends and integrate the first cycle, whose charge is
  * within 3 % of the settled one. Run 2 is placed at the chord's zero and integrates
  * the second cycle, and the zero is read on the chord from run 2 to the end of
  * opposite charge, so the ends' error reaches it scaled by run 2's small charge.
  let reach = first_reach
  let run = 0
  while run lt 3
    if run eq 0
      let phase = -reach
      let window_from = 0
    end
    if run eq 1
      let phase = reach
    end
    if run eq 2
      let qa = charge[3*level]
      let qb = charge[3*level + 1]
      let phase = -reach + 2*reach*qa/(qa - qb)
      let phase_chord = phase
      let window_from = 10e-9
    end
    let window_to = window_from + 10e-9
    let delay = 2e-9 + phase - 50e-12
    set delay = "$&delay"
    alter @vfdiv[pulse] = [ 0 $supply $delay 100p 100p 4.9n 10n ]

    * NET CHARGE INTO THE FILTER
    * i(vsense) is the current out of the pump into the held node. integ() is the
    * trapezoidal rule, as in the simulator's own step; meas integ switches to
    * Simpson's rule on equal steps, which moved a cycle's charge by 0.06 fC.
    * ngspice returns a wrong value, with no error, for a window past the run's end.
    let run_to = window_to + 0.5e-9
    set run_to = "$&run_to"
    tran 2p $run_to 0 1n
    let run_end = time[length(time) - 1]
    if run_end lt window_to
      echo "Error: the run ends at $&run_end s, before the window's end at $&window_to s"
      quit 1
    end
    set window_from = "$&window_from"
    set window_to = "$&window_to"
    let total = integ(vsense#branch)
    meas tran total_from find total at=$window_from
    meas tran total_to find total at=$window_to
    let charge[3*level + run] = total_to - total_from
    let run = run + 1

    * BRACKET
    if run eq 2
      let qa = charge[3*level]
      let qb = charge[3*level + 1]
      if qa*qb ge 0
        if reach ge last_reach
          echo "Error: held level $hold V: charge $&qa C at $&reach s lead and $&qb C at $&reach s lag, so the zero lies outside the span"
          quit 1
        end
        let reach = 2*reach
        let run = 0
      end
    end
  end
  let reaches[level] = reach

  * ZERO CROSSING
  let qa = charge[3*level]
  let qb = charge[3*level + 1]
  let qc = charge[3*level + 2]
  if qc*qa gt 0
    let zero[level] = phase_chord + (reach - phase_chord)*qc/(qc - qb)
  else
    let zero[level] = -reach + (phase_chord + reach)*qa/(qa - qc)
  end
  let level = level + 1
end

* FIGURES
let offset_c = 1e12*zero[0]
let offset_l = 1e12*zero[1]
let offset_h = 1e12*zero[2]
let worst = abs(offset_c)
if abs(offset_l) > worst
  let worst = abs(offset_l)
end
if abs(offset_h) > worst
  let worst = abs(offset_h)
end
let lead_fc = 1e15*charge[0]
let lag_fc = 1e15*charge[1]
let gain_ua = 1e6*(charge[0] - charge[1])/(2*reaches[0])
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

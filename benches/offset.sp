static phase offset of the PFD and pump

* The step is set by the truncation error, with the charge tolerance at 1 fC and reltol
* at 1e-4; at the defaults a 100 ps step limit moved the charge a cycle by several fC.
* Direct Newton fails at the operating point, so noopiter starts gmin stepping at once.
.options method=trap num_threads=1 klu reltol=1e-4 chgtol=1e-15 noopiter

* RIG
* One PFD, pump and bias, so that the runs at the centre and both edges of the control
* window, at the calibration level and at every phase, see the same mismatch sample.
* The pump node is held through vsense; the filter's C1 holds it within a millivolt over
* a cycle in lock.
vsupply vdd 0 {vdd}
xbias 0 iref_pump iref_cml vdd 0 bias
xdiode iref_cml iref_cml vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=4 m=4
xpfd ref fdiv up upb dn dnb vdd 0 pfd
xpump up upb dn dnb pump 0 0 vdd iref_pump vdd 0 charge_pump
xwindow up dn in_window vdd 0 lock_window
* The schematic levels above the kit's cells; signoff supplies each kit cell extracted.
.include $ROOT/build/xschem/pfd.spice
.include $ROOT/build/xschem/charge_pump.spice
.include $ROOT/build/xschem/lock_window.spice
vsense pump held 0

* DIVIDED CLOCK AS THE TOP DRIVES IT
* The main counter's output flop, clocked by po, with the loads that fdiv sees on the
* top: its wiring in the counter, the divider and the top, and the logic's clock input.
xflop po two 0 0 vdd vdd fdiv sky130_fd_sc_hd__dfxtp_2
xlogic fdiv 0 0 vdd vdd logic_clock sky130_fd_sc_hd__inv_1
cwire_counter fdiv 0 2f
cwire_divider fdiv 0 5f

* WIRE LOADS, ESTIMATES AS ON THE TOP
cwire_up up 0 3f
cwire_dn dn 0 3f
cwire_pump pump 0 10f
cwire_ref ref 0 15f
cwire_fdiv fdiv 0 15f
cwire_in_window in_window 0 20f
cwire_iref_pump iref_pump 0 20f

* PFD IDLE AT THE OPERATING POINT
* With mismatch the operating point can latch UP, DN or both, and the pump then runs
* until the first edge; the recovery moved the third cycle's charge by 0.2 fC at ss.
* The latches are held in their reset state while the operating point is solved.
.ic v(xpfd.ub)={vdd} v(xpfd.db)={vdd} v(xpfd.a6)={vdd} v(xpfd.b6)={vdd}
+ v(xpfd.a2)=0 v(xpfd.b2)=0 v(xpfd.a7)=0 v(xpfd.b7)=0

* HELD LEVEL
vhold held 0 {vdd/2}

* CLOCKS
* The reference rises at 3 ns + k 10 ns through 50 ohm. po runs at seven periods a
* reference cycle (N = 28 + S), and two is high for the one po period that makes fdiv
* rise; the control block moves both by the phase of each run.
vref refs 0 pulse(0 {vdd} 2.95n 100p 100p 4.9n 10n)
rref refs ref 50
vpo po 0 pulse(0 {vdd} 0 60p 60p 654p 1.4286n)
vtwo two 0 pulse(0 {vdd} 0 60p 60p 1.3686n 10n)

.control
set num_threads=1

* SETTINGS
* Each run holds one phase from the operating point. A phase is the divided clock's
* crossing of mid-supply at the PFD pin minus the reference's, so a negative phase is a
* lead and gives positive charge (DN sources). The span's ends start at the row's 80 ps
* limit and move out by doubling until their charges differ in sign, so a zero is never
* extrapolated; past 1.28 ns the deck stops.
let first_reach = 80e-12
let last_reach = 1.28e-9
let po_period = 10e-9/7
let supply = @vsupply[dc]
set supply = "$&supply"
let half = supply/2
set half = "$&half"
compose levels values 0 0.4 0 0
let levels[0] = supply/2
let levels[2] = supply - 0.4
let zero = vector(4)
let reaches = vector(4)
let charge = vector(12)
let pins = vector(12)
let reach = 0
let phase = 0
let qa = 0
let qb = 0
let qc = 0
let pa = 0
let pb = 0
let pc = 0
let window_from = 0
let window_to = 0
let level = 0
let run = 0
let po_at = 0
let po_delay = 0
let two_delay = 0
let ref_pin = 0
let flop_delay = 0
let ref_rise = 0
let fdiv_rise = 0

* FLOP DELAY
* One run with po's edge on the reference's measures the time from po's mid-supply
* crossing to fdiv's at the PFD pin, and the reference's own pin crossing; each run then
* places po so that fdiv reaches the pin at the phase asked for.
let po_at = 3e-9
let po_delay = po_at - 30e-12 - po_period*floor((po_at - 30e-12)/po_period)
let two_delay = po_at - 30e-12 - po_period/4
set po_delay = "$&po_delay"
set two_delay = "$&two_delay"
alter @vpo[pulse] = [ 0 $supply $po_delay 60p 60p 654p 1.4286n ]
alter @vtwo[pulse] = [ 0 $supply $two_delay 60p 60p 1.3686n 10n ]
tran 2p 5n 0 1n
let run_end = time[length(time) - 1]
if run_end lt 4.5e-9
  echo "Error: the delay run ends at $&run_end s, before its edges' window ends at 4.5 ns"
  quit 1
end
let found_ref = -1
let found_fdiv = -1
let found_ref_low = -1
let found_ref_high = -1
let found_fdiv_low = -1
let found_fdiv_high = -1
let low = 0.1*supply
let high = 0.9*supply
set low = "$&low"
set high = "$&high"
let fdiv_start = v(fdiv)[0]
if fdiv_start gt half
  echo "Error: fdiv starts high, so the PFD's first cycle would begin with DN latched"
  quit 1
end
let found_calibration = -1
meas tran found_calibration find v(xpump.vcal) at=1n
meas tran found_ref when v(ref)=$half rise=1 td=1n
meas tran found_fdiv when v(fdiv)=$half rise=1 td=2n
meas tran found_ref_low when v(ref)=$low rise=1 td=1n
meas tran found_ref_high when v(ref)=$high rise=1 td=1n
meas tran found_fdiv_low when v(fdiv)=$low rise=1 td=2n
meas tran found_fdiv_high when v(fdiv)=$high rise=1 td=2n
if found_ref lt 0 | found_fdiv lt 0 | found_ref_low lt 0 | found_ref_high lt 0 | found_fdiv_low lt 0 | found_fdiv_high lt 0
  echo "Error: no rising edge of the reference or of fdiv at the PFD pins in the delay run"
  quit 1
end
if found_calibration le 0.4 | found_calibration ge supply - 0.4
  echo "Error: the pump's calibration level, $&found_calibration V, is outside the control window"
  quit 1
end
let ref_pin = found_ref
let levels[3] = found_calibration
let flop_delay = found_fdiv - po_at
let ref_rise = found_ref_high - found_ref_low
let fdiv_rise = found_fdiv_high - found_fdiv_low

let level = 0
while level lt 4
  let hold = levels[level]
  set hold = "$&hold"
  alter vhold dc = $hold

  * THREE RUNS A LEVEL
  * Runs 0 and 1 are the span's ends and integrate the first cycle, whose charge is
  * within 4 % of the settled one at tt. Run 2 is placed at the chord's zero and integrates
  * the second cycle, and the zero is read on the chord from run 2 to the end of
  * opposite charge, so the ends' error reaches it scaled by run 2's small charge.
  * Every zero is read on the phases measured at the pins.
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
      let pa = pins[3*level]
      let pb = pins[3*level + 1]
      let phase = pa + (pb - pa)*qa/(qa - qb)
      let window_from = 10e-9
    end
    let window_to = window_from + 10e-9
    let po_at = ref_pin + window_from + phase - flop_delay
    let po_delay = po_at - 30e-12 - po_period*floor((po_at - 30e-12)/po_period)
    let two_delay = po_at - 30e-12 - po_period/4
    let two_delay = two_delay - 10e-9*floor(two_delay/10e-9)
    set po_delay = "$&po_delay"
    set two_delay = "$&two_delay"
    alter @vpo[pulse] = [ 0 $supply $po_delay 60p 60p 654p 1.4286n ]
    alter @vtwo[pulse] = [ 0 $supply $two_delay 60p 60p 1.3686n 10n ]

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

    * PHASE AT THE PINS
    let ref_at = -1
    let fdiv_at = -1
    meas tran ref_at when v(ref)=$half rise=1 td=$window_from
    meas tran fdiv_at when v(fdiv)=$half rise=1 td=$window_from
    if ref_at lt 0 | fdiv_at lt 0 | fdiv_at gt window_to - 4e-9
      echo "Error: held level $hold V, run $&run: no rising edge of the reference or of fdiv at the PFD pins in the window"
      quit 1
    end
    let pins[3*level + run] = fdiv_at - ref_at
    let run = run + 1

    * BRACKET
    if run eq 2
      let qa = charge[3*level]
      let qb = charge[3*level + 1]
      if qa*qb ge 0
        if reach gt last_reach/1.5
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
  let pa = pins[3*level]
  let pb = pins[3*level + 1]
  let pc = pins[3*level + 2]
  if qc*qa gt 0
    let zero[level] = pc + (pb - pc)*qc/(qc - qb)
  else
    let zero[level] = pa + (pc - pa)*qa/(qa - qc)
  end
  let level = level + 1
end

* FIGURES
let offset_c = 1e12*zero[0]
let offset_l = 1e12*zero[1]
let offset_h = 1e12*zero[2]
let offset_cal = 1e12*zero[3]
let worst = abs(offset_c)
if abs(offset_l) > worst
  let worst = abs(offset_l)
end
if abs(offset_h) > worst
  let worst = abs(offset_h)
end
if abs(offset_cal) > worst
  let worst = abs(offset_cal)
end
let lead_fc = 1e15*charge[0]
let lag_fc = 1e15*charge[1]
let gain_ua = 1e6*(charge[0] - charge[1])/(pins[1] - pins[0])
let flop_delay_ps = 1e12*flop_delay
let ref_rise_ps = 1e12*ref_rise
let fdiv_rise_ps = 1e12*fdiv_rise
echo "static_phase_ps = $&worst"
echo "offset_centre_ps = $&offset_c"
echo "offset_low_ps = $&offset_l"
echo "offset_high_ps = $&offset_h"
echo "offset_calibration_ps = $&offset_cal"
let calibration_level = levels[3]
echo "calibration_level_v = $&calibration_level"
echo "charge_lead_fc = $&lead_fc"
echo "charge_lag_fc = $&lag_fc"
echo "pump_gain_ua = $&gain_ua"
echo "flop_delay_ps = $&flop_delay_ps"
echo "ref_rise_ps = $&ref_rise_ps"
echo "fdiv_rise_ps = $&fdiv_rise_ps"

* CPU TIME
* rusage reports elapsed time in this ngspice build, so the kernel's count for this
* process is printed, in a form that is not read as a figure.
shell exec python3 -c "import os; f = open('/proc/%d/stat' % os.getppid()).read().split(); print('ngspice CPU time (seconds): %.2f' % ((int(f[13]) + int(f[14])) / os.sysconf('SC_CLK_TCK')))"
.endc

.end

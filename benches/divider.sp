divider ratios 28 to 32, mode-control loop and a calibration window at 3 GHz, ratios at the band edges
.param fin=3e9 amp=0.6 release_at=83.667n gate_level=1

* SUPPLY AND TANK
* 0.6 V peak a side is the smallest swing the tank delivers.
vsup vdd 0 {vdd}
vtp srcp 0 sin({vdd/2} {amp} {fin} 0 0 0)
vtn srcn 0 sin({vdd/2} {amp} {fin} 0 0 180)
* Each tank node is driven through 200 ohm, about half the tank's differential parallel resistance at Q 10.
rtp srcp tp 200
rtn srcn tn 200

* CALIBRATION GATE
* 8 reference cycles (80 ns) in place of the search's 64, so the exact count is 60.
* The gate opens after 10 cycles at 3 GHz and the sequencer is released after 251. Moving
* either by other than a whole po period (4 cycles) or fdiv period (28 cycles) changes the
* phase at which the window and the first mode-control edges fall, and with it the figures.
vgate gate_src 0 pulse(0 {vdd*gate_level} 3.333n 100p 100p 80n 1u)
rgate gate_src cal_gate 50

* MODULUS SEQUENCER
* Kit flip-flops stand in for the logic, which writes P and S from fdiv. They count 0 to 4 on
* falling fdiv edges once released, so (P, S) steps (7, 0), (7, 1), (7, 2), (7, 3), (8, 0):
* N = 28 to 32 in consecutive fdiv periods. The count 4 is held, so N stays 32 after that.
* Held in reset, P = 7 and S = 0 through the calibration window.
vrel rel_src 0 pwl(0 0 {release_at} 0 {release_at + 100p} {vdd})
rrel rel_src release 50
xfdivb fdiv 0 0 vdd vdd fdiv_b sky130_fd_sc_hd__inv_1
xseq0 fdiv_b seq0_d release 0 0 vdd vdd div_s0 seq0_b sky130_fd_sc_hd__dfrbp_1
xseq1 fdiv_b seq1_d release 0 0 vdd vdd div_s1 seq1_b sky130_fd_sc_hd__dfrbp_1
xseq2 fdiv_b seq2_d release 0 0 vdd vdd div_p3 div_p0 sky130_fd_sc_hd__dfrbp_1
xnext0 seq0_b div_p0 0 0 vdd vdd seq0_d sky130_fd_sc_hd__and2_1
xnext1 div_s0 div_s1 0 0 vdd vdd seq1_x sky130_fd_sc_hd__xor2_1
xhold1 seq1_x div_p0 0 0 vdd vdd seq1_d sky130_fd_sc_hd__and2_1
xnext2 div_s0 div_s1 div_p3 0 0 vdd vdd seq2_d sky130_fd_sc_hd__a21o_1

* DEVICE UNDER TEST
xdiv tp tn div_p0 div_p0 div_p0 div_p3 div_s0 div_s1 cal_gate
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 fdiv vdd 0 divider
.include $ROOT/spice/divider.spice
* The schematic levels above the kit's cells; signoff supplies each kit cell extracted.
.include $ROOT/build/xschem/main_counter.spice
.include $ROOT/build/xschem/swallow_counter.spice
.include $ROOT/build/xschem/cal_counter.spice

* LOADS
* fdiv feeds one PFD gate and the logic's clock input, estimated as 10 fF.
cfdiv fdiv 0 10f
* Each calibration bit drives one logic input, estimated as 2 fF.
cq0 q0 0 2f
cq1 q1 0 2f
cq2 q2 0 2f
cq3 q3 0 2f
cq4 q4 0 2f
cq5 q5 0 2f
cq6 q6 0 2f
cq7 q7 0 2f
cq8 q8 0 2f
cq9 q9 0 2f
cq10 q10 0 2f

.control
set num_threads=1
* Device bypass halves the cost of a step. The figures at tt agree with a run without it.
option method=trap klu bypass=1

* One run of 140 ns. Edges are counted, not timed to a fraction of a step, so the step is
* held to 10 a cycle and the truncation error control refines it on the edges.
let tstep_run = 1 / 3e9 / 10
tran $&tstep_run 140n 0 $&tstep_run
let half = v(vdd)[0] / 2
let npts = length(time)
let failures = 0

* RATIOS
* fdiv's first fall after the release moves the sequencer to 1. The rise before it starts the
* last period at N = 28, and the next four periods run at 29 to 32.
* The edges are counted from the vectors first, because a when measure that finds no edge voids
* the run. A dead fdiv counts as five wrong ratios and leaves the mode-control loop unmeasured.
let time_all = time[1,npts-1]
let fdiv_up = ((v(fdiv)[1,npts-1] gt half) - (v(fdiv)[0,npts-2] gt half)) gt 0.5
let fdiv_down = ((v(fdiv)[0,npts-2] gt half) - (v(fdiv)[1,npts-1] gt half)) gt 0.5
let fdiv_alive = 0
if mean(fdiv_down * (time_all gt 83.667n)) gt 0
  meas tran seq_first when v(fdiv)=$&half fall=1 td=83.667n
  let t_from = seq_first - 2.5n
  let rises_after = floor(mean(fdiv_up * (time_all gt t_from)) * length(fdiv_up) + 0.5)
  if rises_after ge 6
    let fdiv_alive = 1
  end
end

if fdiv_alive
  * The five periods at N = 28 to 32 take 150 cycles at 3 GHz and start before seq_first. A
  * when measure past the end of the run would keep its last value.
  let run_end = time[length(time) - 1]
  if run_end lt seq_first + 150/3e9
    echo "Error: the run ends at $&run_end s, before the five periods from $&seq_first s end"
    quit 1
  end
  let rise_time = vector(6)
  foreach k 1 2 3 4 5 6
    meas tran fdiv_rise when v(fdiv)=$&half rise=$k td=$&t_from
    let rise_time[$k - 1] = fdiv_rise
  end
  foreach k 0 1 2 3 4
    let nval = 28 + $k
    let count_$&nval = (rise_time[$k + 1] - rise_time[$k]) * 3e9
    print count_$&nval
    if abs(count_$&nval - nval) gt 0.25
      let failures = failures + 1
    end
  end
else
  echo "fdiv has fewer than six rises after the release: ratios 28 to 32 not divided"
  let failures = failures + 5
end

* MODE-CONTROL LOOP
* from the ck edge that raises po to the mc edge it causes, first rise and first fall after the release
let mc_up = ((v(xdiv.mc)[1,npts-1] gt half) - (v(xdiv.mc)[0,npts-2] gt half)) gt 0.5
let mc_down = ((v(xdiv.mc)[0,npts-2] gt half) - (v(xdiv.mc)[1,npts-1] gt half)) gt 0.5
let mc_alive = 0
if fdiv_alive
  let mc_first_up = vecmin(time_all + 1 - mc_up * (time_all gt t_from))
  if mean(mc_down * (time_all gt mc_first_up)) gt 0
    let mc_alive = 1
  end
end
if mc_alive
  meas tran mc_rise when v(xdiv.mc)=$&half rise=1 td=$&t_from
  meas tran mc_fall when v(xdiv.mc)=$&half fall=1 td=mc_rise
  let po_up = ((v(xdiv.po)[1,npts-1] gt half) - (v(xdiv.po)[0,npts-2] gt half)) gt 0.5
  let q1_up = ((v(xdiv.xpre.q1)[1,npts-1] gt half) - (v(xdiv.xpre.q1)[0,npts-2] gt half)) gt 0.5
  let ck_up = ((v(xdiv.ck)[1,npts-1] gt half) - (v(xdiv.ck)[0,npts-2] gt half)) gt 0.5
  let mode_loop_periods = 0
  let mc_edges = vector(2)
  let mc_edges[0] = mc_rise
  let mc_edges[1] = mc_fall
  foreach k 0 1
    let t_mc = mc_edges[$k]
    * At ss po follows its ck edge by about one period, so the edge is the last one before the
    * prescaler's own q1 rises, not the last one before po.
    let t_po = vecmax(time_all * po_up * (time_all lt t_mc))
    let t_q1 = vecmax(time_all * q1_up * (time_all lt t_po))
    let t_ck = vecmax(time_all * ck_up * (time_all lt t_q1))
    let t_search = t_ck - 50p
    meas tran ck_edge when v(xdiv.ck)=$&half rise=1 td=$&t_search
    let loop_periods = (t_mc - ck_edge) * 3e9
    if loop_periods gt mode_loop_periods
      let mode_loop_periods = loop_periods
    end
  end
  print mode_loop_periods
else
  echo "mc has no rise and fall after the release: mode-control loop not measured"
end

* CALIBRATION WINDOW
* The gate opens and closes at an arbitrary phase of po, so the window holds 60 gated po edges
* give or take one. The counter must hold exactly the edges that its gated clock delivered after
* the clear, read once the window has closed and again at the end of the run.
let clock_up = ((v(xdiv.xcal.count_clock)[1,npts-1] gt half) - (v(xdiv.xcal.count_clock)[0,npts-2] gt half)) gt 0.5
meas tran clear_end when v(xdiv.xcal.clear_b)=$&half rise=1 td=3n
let gated_edges = floor(mean(clock_up * (time_all gt clear_end)) * length(clock_up) + 0.5)
let cal_count = 0
let cal_late = 0
let weight = 1
let closed_index = vecmax((time lt 97n) * vector(npts))
foreach bit 0 1 2 3 4 5 6 7 8 9 10
  if v(q$bit)[npts-1] gt half
    let cal_count = cal_count + weight
  end
  if v(q$bit)[closed_index] gt half
    let cal_late = cal_late + weight
  end
  let weight = weight * 2
end
let cal_error = cal_count - gated_edges
print gated_edges
print cal_count
print cal_error
if abs(cal_count - 60) gt 1
  let failures = failures + 1
end
if cal_error ne 0
  let failures = failures + 1
end
if cal_late ne cal_count
  let failures = failures + 1
  echo calibration count moved after the window closed
end
print failures

* BAND EDGES
* Ratios 28 to 32 at 2.92 and 3.06 GHz, each a case that fails when no period at its ratio is
* seen or one is not N cycles long. A dead fdiv fails all ten. The calibration gate stays shut.
* The sequencer is released at 5 ns, after the first po edge has ended any fdiv pulse left from
* the operating point, so it holds N = 28 until the first fall that follows a rise. The ratio
* of each period is read from the sequencer at the rise that starts it, so a release that lands
* on an fdiv edge costs nothing but a period. 230 cycles hold the longest count from the
* operating point to the first rise (16 po periods) and the 150 cycles of the five ratios.
destroy all
alterparam release_at=5n
alterparam gate_level=0
set band_errors = 0
foreach band_hz 2.92e9 3.06e9
  alterparam fin=$band_hz
  reset
  option method=trap klu bypass=1
  let band_fin = $band_hz
  let band_ghz = band_fin / 1e9
  let tstep_band = 1 / band_fin / 10
  let band_stop = 230 / band_fin
  tran $&tstep_band $&band_stop 0 $&tstep_band
  let run_end = time[length(time) - 1]
  if run_end lt band_stop * 0.999
    echo "Error: the band run at $&band_ghz GHz ends at $&run_end s, before its $&band_stop s"
    quit 1
  end
  let half = v(vdd)[0] / 2
  let npts = length(time)
  let time_all = time[1,npts-1]
  let level = v(fdiv)
  let level_before = level[0,npts-2]
  let level_after = level[1,npts-1]
  let time_before = time[0,npts-2]
  let rising = ((level_after gt half) - (level_before gt half)) gt 0.5
  let rise_count = floor(mean(rising) * length(rising) + 0.5)

  * Interpolated crossings, with every other sample moved a second past the run.
  let crossing = time_before + (half - level_before) * (time_all - time_before) / (abs(level_after - level_before) + 1 - rising)
  let rise_at = crossing * rising + (time_all + 1) * (1 - rising)
  let set_ratio = 4 * (7 * (v(div_p0) gt half) + 8 * (v(div_p3) gt half)) + (v(div_s0) gt half) + 2 * (v(div_s1) gt half)
  let ratio_after = set_ratio[1,npts-1]

  * one period for each pair of successive rises
  let seen = vector(5) * 0
  let wrong = vector(5) * 0
  let t_now = vecmin(rise_at)
  let k = 1
  while k lt rise_count
    let n_now = vecmax(ratio_after * (rise_at eq t_now))
    let t_next = vecmin(rise_at + (rise_at le t_now))
    let cycles = (t_next - t_now) * band_fin
    echo "band $&band_ghz GHz: a period of $&cycles cycles at N $&n_now from $&t_now s"
    if n_now ge 28
      if n_now le 32
        let slot = n_now - 28
        let seen[$&slot] = seen[$&slot] + 1
        if abs(cycles - n_now) gt 0.25
          let wrong[$&slot] = wrong[$&slot] + 1
        end
      end
    end
    let t_now = t_next
    let k = k + 1
  end
  if rise_count lt 2
    echo "band $&band_ghz GHz: fdiv has $&rise_count rises, no period to count"
  end
  let errors_here = mean(((seen eq 0) + (wrong gt 0)) gt 0) * 5 + $band_errors
  set band_errors = "$&errors_here"
  destroy all
end
let band_count_errors = $band_errors
print band_count_errors

* CPU TIME
* rusage reports elapsed time in this ngspice build, so the kernel's count for this
* process is printed, in a form that is not read as a figure.
shell exec python3 -c "import os; f = open('/proc/%d/stat' % os.getppid()).read().split(); print('ngspice CPU time (seconds): %.2f' % ((int(f[13]) + int(f[14])) / os.sysconf('SC_CLK_TCK')))"
.endc
.end

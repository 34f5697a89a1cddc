prescaler division over the oscillator range
.param fin=3e9 mode=0 amp=0.6

* SUPPLY AND TANK
* 0.6 V peak a side is the smallest swing the tank delivers.
vsup vdd 0 {vdd}
vtp srcp 0 dc {vdd/2} ac 1 sin({vdd/2} {amp} {fin} 0 0 0)
vtn srcn 0 dc {vdd/2} sin({vdd/2} {amp} {fin} 0 0 180)
* Each tank node is driven through 200 ohm, about half the tank's differential parallel resistance at Q 10.
rtp srcp tp 200
rtn srcn tn 200

* DEVICE UNDER TEST
xbuf tp tn ck vdd 0 div_buffer
xpre ck mc po vdd 0 prescaler

* MODE CONTROL
* A kit flip-flop drives mc in the divider, so a kit buffer stands in for its output stage.
vmode mode_in 0 {mode*vdd}
xmcbuf mode_in 0 0 vdd vdd mc sky130_fd_sc_hd__buf_1

* OUTPUT LOAD
* po clocks nine counter flip-flops and the calibration counter, plus the route estimate of 15 fF.
xload0 po 0 0 0 vdd vdd load_q0 load_qn0 sky130_fd_sc_hd__dfxbp_1
xload1 po 0 0 0 vdd vdd load_q1 sky130_fd_sc_hd__dfxtp_1
xload2 po 0 0 0 vdd vdd load_q2 sky130_fd_sc_hd__dfxtp_1
xload3 po 0 0 0 vdd vdd load_q3 sky130_fd_sc_hd__dfxtp_1
xload4 po 0 0 0 vdd vdd load_q4 sky130_fd_sc_hd__dfxtp_1
xload5 po 0 0 0 vdd vdd load_q5 sky130_fd_sc_hd__dfxtp_1
xload6 po 0 0 0 vdd vdd load_q6 sky130_fd_sc_hd__dfxtp_1
xload7 po 0 0 0 vdd vdd load_q7 sky130_fd_sc_hd__dfxtp_2
xload8 po 0 0 0 vdd vdd load_q8 sky130_fd_sc_hd__dfxtp_2
* The calibration gate is held open, so its first stage must toggle on every po edge.
xcal po gate_open c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 vdd 0 cal_counter
vgate gate_open 0 {vdd}
cwire po 0 15f

.control
set num_threads=1
option method=trap
let failures = 0
let cal_failures = 0
let lowest_ghz = 0
let highest_ghz = 0

foreach fval 2.3e9 2.6e9 3.0e9 3.4e9 3.7e9 4.1e9
  let both_good = 1
  foreach mval 0 1
    alterparam fin = $fval
    alterparam mode = $mval
    reset
    let tstep_run = 1 / $fval / 50
    let tstop_run = 48 / $fval
    tran $&tstep_run $&tstop_run 0 $&tstep_run
    let half = v(vdd)[0] / 2
    let expected = 4 + $mval
    let npts = length(time)
    let time_all = time[1,npts-1]

    * po edges to the nearest time step, 1/50 of an input cycle
    let po_up = ((v(po)[1,npts-1] gt half) - (v(po)[0,npts-2] gt half)) gt 0.5
    let po_rise = mean(po_up) * length(po_up)
    let point_good = 1
    let edge_times = vector(8) * 0
    if po_rise lt 6.5
      let point_good = 0
      echo point $fval mode $mval has only $&po_rise output edges
    else
      let t_edge = 0
      foreach k 0 1 2 3 4 5 6
        let t_edge = vecmin(time_all + 1 - po_up * (time_all gt t_edge + 1e-13))
        let edge_times[$k] = t_edge
      end
      * skip two output periods, then check four
      foreach k 2 3 4 5
        let cycles = (edge_times[$k + 1] - edge_times[$k]) * $fval
        if abs(cycles - expected) gt 0.2
          let point_good = 0
          echo point $fval mode $mval gave $&cycles input cycles in output period $k
        end
      end
    end

    * first calibration stage at half the po rate
    let c0_up = ((v(c0)[1,npts-1] gt half) - (v(c0)[0,npts-2] gt half)) gt 0.5
    let c0_rise = mean(c0_up) * length(c0_up)
    if c0_rise lt 2.5
      let cal_failures = cal_failures + 1
      echo point $fval mode $mval has only $&c0_rise calibration stage edges
    else
      let t_first = vecmin(time_all + 1 - c0_up * (time_all gt edge_times[2]))
      let t_second = vecmin(time_all + 1 - c0_up * (time_all gt t_first + 1e-13))
      let c0_cycles = (t_second - t_first) * $fval
      if abs(c0_cycles - 2 * expected) gt 0.4
        let cal_failures = cal_failures + 1
        echo point $fval mode $mval gave $&c0_cycles input cycles in a calibration stage period
      end
    end

    if point_good eq 0
      let failures = failures + 1
      let both_good = 0
    end
  end
  if both_good eq 1
    if lowest_ghz eq 0
      let lowest_ghz = $fval / 1e9
    end
    let highest_ghz = $fval / 1e9
  end
end

* TANK LOAD
* small signal at the buffer's bias point, mid-band
alterparam mode = 0
reset
ac lin 1 3e9 3e9
let tank_load_ff = imag(-i(vtp) / v(tp)) / (2 * pi * 3e9) * 1e15

print failures
print cal_failures
if lowest_ghz gt 0
  print lowest_ghz
  print highest_ghz
end
print tank_load_ff
.endc
.end

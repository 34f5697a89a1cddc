prescaler division from the lowest oscillator frequency to 1.2 times the highest
.param fin=3e9 amp=0.6 tswitch=10n

* SUPPLY AND TANK
* 0.6 V peak a side is the smallest swing the tank delivers.
vsup vdd 0 {vdd}
vtp srcp 0 dc {vdd/2} sin({vdd/2} {amp} {fin} 0 0 0)
vtn srcn 0 dc {vdd/2} sin({vdd/2} {amp} {fin} 0 0 180)
* Each tank node is driven through 200 ohm, about half the tank's differential parallel resistance at Q 10.
rtp srcp tp 200
rtn srcn tn 200

* DEVICE UNDER TEST
xbuf tp tn ck vdd 0 div_buffer
xpre ck mc po vdd 0 prescaler

* MODE CONTROL
* The swallow counter drives mc from a static inverter, and a kit buffer stands in for it.
* Each run divides by 4 first, then mc rises at tswitch and the prescaler divides by 5.
* The sweep below rewrites this source and the tank sources for each point.
vmode mode_in 0 pwl(0 0 {tswitch} 0 {tswitch+100p} {vdd})
xmcbuf mode_in 0 0 vdd vdd mc sky130_fd_sc_hd__buf_1

* OUTPUT LOAD
* po clocks both counters, loaded with P = 7 and S = 0 and counting, the calibration counter,
* and the route estimate of 15 fF. The swallow counter's mc goes to a dummy node, since the
* sweep drives the prescaler's mc itself.
xmain po vdd vdd vdd 0 count_load count_fdiv vdd 0 main_counter
xswallow po count_load 0 0 count_mc vdd 0 swallow_counter
ccount_fdiv count_fdiv 0 15f
* The calibration gate is held open, so its first stage must toggle on every po edge.
xcal po gate_open c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 vdd 0 cal_counter
* The schematic levels above the kit's cells; signoff supplies each kit cell extracted.
.include $ROOT/build/xschem/cal_counter.spice
.include $ROOT/build/xschem/main_counter.spice
.include $ROOT/build/xschem/swallow_counter.spice
vgate gate_open 0 {vdd}
cwire po 0 15f

.options method=trap klu

.control
set num_threads=1
let tank_mid = @vtp[sin][0]
let tank_amp = @vtp[sin][1]
let vsupply = @vsup[dc]
let failures = 0
let cal_failures = 0
let lowest_ghz = 0
let highest_ghz = 0
let gap = 0
let period_error_cycles = 0

* 2.3 GHz is the lowest code at ss after extraction, 4.3 GHz 1.2 times the highest at ff.
foreach fval 2.3e9 2.7e9 3.1e9 3.5e9 3.9e9 4.3e9
  * The sources are altered in place. A reset would reload and expand the kit's models
  * again, about 11 s of CPU a point, and the operating point is the same at every point.
  let t_switch = 40 / $fval
  let t_high = t_switch + 100p
  alter @vtp[sin] = [ $&tank_mid $&tank_amp $fval 0 0 0 ]
  alter @vtn[sin] = [ $&tank_mid $&tank_amp $fval 0 0 180 ]
  alter @vmode[pwl] = [ 0 0 $&t_switch 0 $&t_high $&vsupply ]
  let tankp_hz = @vtp[sin][2]
  let tankn_hz = @vtn[sin][2]
  let mode_at = @vmode[pwl][2]
  if abs(tankp_hz / $fval - 1) gt 1e-4 or abs(tankn_hz / $fval - 1) gt 1e-4 or abs(mode_at / t_switch - 1) gt 1e-4
    echo "Error: the sources were not altered for $fval Hz"
    quit 1
  end
  * The edges need the same step at every frequency. At ff, 2.3 GHz at 1/16 of a cycle (27 ps)
  * rejected 203 steps and took more iterations than at 1/32.
  let tstep_run = 1 / $fval / 16
  if tstep_run gt 20p
    let tstep_run = 20p
  end
  let tstop_run = 76 / $fval
  tran $&tstep_run $&tstop_run 0 $&tstep_run

  * The seventh output period by 5 after the switch is the last one read.
  let run_end = time[length(time) - 1]
  if run_end lt t_switch + 35 / $fval
    echo "Error: the run ends at $&run_end s, before the last output period read at $fval Hz"
    quit 1
  end

  let half = v(vdd)[0] / 2
  let npts = length(time)
  let time_all = time[1,npts-1]
  let po_up = ((v(po)[1,npts-1] gt half) - (v(po)[0,npts-2] gt half)) gt 0.5
  let c0_up = ((v(c0)[1,npts-1] gt half) - (v(c0)[0,npts-2] gt half)) gt 0.5
  let point_good = 1

  * four output periods in each mode, to the nearest time step (at most 1/16 of an input cycle,
  * so a period can read up to 0.06 cycles off; at 1/32 the counts were the same and the po
  * delay moved by under 0.03 cycles)
  * by 4: the last five po edges before the switch, with at least two edges before them
  * by 5: the third to seventh po edges after the switch
  foreach mval 0 1
    let expected = 4 + $mval
    let edge_times = vector(5)
    if $mval eq 0
      let t_edge = t_switch
      foreach k 4 3 2 1 0
        let t_edge = vecmax(time_all * po_up * (time_all lt t_edge - 1e-13))
        let edge_times[$k] = t_edge
      end
      let edges_spare = mean(po_up * (time_all lt edge_times[0] - 1e-13)) * length(po_up)
    else
      let t_edge = t_switch + 200p
      foreach k 0 1
        let t_edge = vecmin(time_all + 1 - po_up * (time_all gt t_edge + 1e-13))
      end
      foreach k 0 1 2 3 4
        let t_edge = vecmin(time_all + 1 - po_up * (time_all gt t_edge + 1e-13))
        let edge_times[$k] = t_edge
      end
      let edges_spare = 2 * (edge_times[4] lt tstop_run)
    end
    if edges_spare lt 1.5
      let point_good = 0
      echo point $fval mode $mval has too few output edges
    else
      * A lost or added state moves a period by a whole input cycle. The po delay depends on
      * its load's state and moves single edges by up to 0.2 cycles at 4.3 GHz at ss and -40 C.
      foreach k 0 1 2 3
        let cycles = (edge_times[$k + 1] - edge_times[$k]) * $fval
        let period_error = abs(cycles - expected)
        if period_error gt period_error_cycles
          let period_error_cycles = period_error
        end
        if period_error gt 0.4
          let point_good = 0
          echo point $fval mode $mval gave $&cycles input cycles in output period $k
        end
      end

      * first calibration stage at half the po rate
      let t_first = vecmin(time_all + 1 - c0_up * (time_all gt edge_times[0]))
      let t_second = vecmin(time_all + 1 - c0_up * (time_all gt t_first + 1e-13))
      let c0_cycles = (t_second - t_first) * $fval
      if abs(c0_cycles - 2 * expected) gt 0.4
        let cal_failures = cal_failures + 1
        echo point $fval mode $mval gave $&c0_cycles input cycles in a calibration stage period
      end
    end
  end

  * lowest and highest points of the passing range from 2.3 GHz up
  if point_good eq 0
    let failures = failures + 1
    if lowest_ghz gt 0
      let gap = 1
    end
  else
    if lowest_ghz eq 0
      let lowest_ghz = $fval / 1e9
    end
    if gap eq 0
      let highest_ghz = $fval / 1e9
    end
  end
end

* no passing point reads as an empty range above every target
if lowest_ghz eq 0
  let lowest_ghz = 99
end
print failures
print cal_failures
print lowest_ghz
print highest_ghz
print period_error_cycles

* CPU TIME
* rusage reports elapsed time in this ngspice build, so the kernel's count for this
* process is printed, in a form that is not read as a figure.
shell exec python3 -c "import os; f = open('/proc/%d/stat' % os.getppid()).read().split(); print('ngspice CPU time (seconds): %.2f' % ((int(f[13]) + int(f[14])) / os.sysconf('SC_CLK_TCK')))"
.endc
.end

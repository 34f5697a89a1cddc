divider ratios, supply current and calibration window at 3 GHz
.param fin=3e9 amp=0.6 sweep=1 gate_on=0

* SUPPLY AND TANK
* 0.6 V peak a side is the smallest swing the tank delivers.
vsup vdd 0 {vdd}
vtp srcp 0 sin({vdd/2} {amp} {fin} 0 0 0)
vtn srcn 0 sin({vdd/2} {amp} {fin} 0 0 180)
* Each tank node is driven through 200 ohm, about half the tank's differential parallel resistance at Q 10.
rtp srcp tp 200
rtn srcn tn 200

* MODULI FROM THE LOGIC
* Ratio run: N steps 28, 29, 30, 31, 32 at 45, 70, 95 and 120 ns with 100 ps edges, while the divider runs.
* The divider loads P and S one po cycle after an fdiv rise, so the period between the first two fdiv
* rises after a step always holds the new N, wherever the step falls.
* Window run: P = 7 and S = 0 throughout.
.param e=100p vstep={vdd*sweep} vkeep={vdd*(1-sweep)}
vp0 div_p0 0 pwl(0 {vdd} 120n {vdd} {120n+e} {vkeep})
vp1 div_p1 0 pwl(0 {vdd} 120n {vdd} {120n+e} {vkeep})
vp2 div_p2 0 pwl(0 {vdd} 120n {vdd} {120n+e} {vkeep})
vp3 div_p3 0 pwl(0 0 120n 0 {120n+e} {vstep})
vs0 div_s0 0 pwl(0 0 45n 0 {45n+e} {vstep} 70n {vstep} {70n+e} 0 95n 0 {95n+e} {vstep} 120n {vstep} {120n+e} 0)
vs1 div_s1 0 pwl(0 0 70n 0 {70n+e} {vstep} 120n {vstep} {120n+e} 0)

* CALIBRATION GATE
* A 50 ohm source with 100 ps edges opens one 640 ns window.
vgate gate_src 0 pulse(0 {vdd*gate_on} 5n 100p 100p 640n 2u)
rgate gate_src cal_gate 50

* DEVICE UNDER TEST
xdiv tp tn div_p0 div_p1 div_p2 div_p3 div_s0 div_s1 cal_gate
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 fdiv vdd 0 divider
.include $ROOT/spice/divider.spice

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
option method=trap

* RATIO RUN
let tstep_run = 1 / 3e9 / 50
tran $&tstep_run 145n 0 $&tstep_run
let half = v(vdd)[0] / 2
let npts = length(time)
let time_all = time[1,npts-1]
let fdiv_up = ((v(fdiv)[1,npts-1] gt half) - (v(fdiv)[0,npts-2] gt half)) gt 0.5
let segment_start = vector(5)
let segment_start[0] = 22e-9
let segment_start[1] = 45e-9
let segment_start[2] = 70e-9
let segment_start[3] = 95e-9
let segment_start[4] = 120e-9
let segment_end = segment_start + 25e-9
foreach k 0 1 2 3 4
  let nval = 28 + $k
  let ok_edges = mean(fdiv_up * (time_all gt segment_start[$k]) * (time_all lt segment_end[$k])) * length(fdiv_up)
  if ok_edges gt 1.5
    let t_from = segment_start[$k]
    meas tran fdiv_a when v(fdiv)=$&half rise=1 td=$&t_from
    meas tran fdiv_b when v(fdiv)=$&half rise=2 td=$&t_from
    let count = (fdiv_b - fdiv_a) * 3e9
    let count_$&nval = count
    print count_$&nval
  else
    echo ratio $&nval gave only $&ok_edges fdiv edges in its segment
  end
end

* start-up, supply current at N = 30 with the calibration counter idle
meas tran first_fdiv when v(fdiv)=$&half rise=1
let first_fdiv_ns = first_fdiv * 1e9
print first_fdiv_ns
meas tran supply_avg avg i(vsup) from=75n to=95n
let supply_ma = -supply_avg * 1000
print supply_ma

* mode-control loop: from the ck edge that raises po to the first mc rise after the step to N = 29
let mc_up = ((v(xdiv.mc)[1,npts-1] gt half) - (v(xdiv.mc)[0,npts-2] gt half)) gt 0.5
let mc_count = mean(mc_up * (time_all gt 45e-9)) * length(mc_up)
if mc_count gt 0.5
  let t_mc = vecmin(time_all + 1 - mc_up * (time_all gt 45e-9))
  let po_up = ((v(xdiv.po)[1,npts-1] gt half) - (v(xdiv.po)[0,npts-2] gt half)) gt 0.5
  let t_po = vecmax(time_all * po_up * (time_all lt t_mc))
  let ck_up = ((v(xdiv.ck)[1,npts-1] gt half) - (v(xdiv.ck)[0,npts-2] gt half)) gt 0.5
  let t_ck = vecmax(time_all * ck_up * (time_all lt t_po))
  let mode_loop_ps = (t_mc - t_ck) * 1e12
  print mode_loop_ps
end

* CALIBRATION WINDOW
* This run only counts edges, so it uses 25 steps a cycle to halve its time.
alterparam sweep = 0
alterparam gate_on = 1
reset
let tstep_window = 1 / 3e9 / 25
tran $&tstep_window 652n 0 $&tstep_window
let half = v(vdd)[0] / 2
let npts = length(time)
let cal_count = 0
let weight = 1
foreach bit 0 1 2 3 4 5 6 7 8 9 10
  let level = v(q$bit)[npts-1]
  if level gt half
    let cal_count = cal_count + weight
  end
  let weight = weight * 2
end
print cal_count
.endc
.end

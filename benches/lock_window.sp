lock window bench

.options method=trap

* SOURCES
* fdiv's edge moves against ref's every cycle, and every edge is a breakpoint of fdiv's PWL.
* Each pair of cycles has fdiv lag, then lead (DN pulses), by the same error, so the pump's
* charge cancels and vctrl stays near the centre.
.param period=10n edge=100p first=0.55n top=1.65n coarse=100p step=20p tstep=20p
.csparam period={period} edge={edge} first={first} top={top} coarse={coarse} step={step}
+ tstep={tstep} high={vdd} level={vdd/2}
vref refs 0 pulse(0 {vdd} 3n {edge} {edge} {period/2 - edge} {period})
vfdiv fdivs 0 pwl(0 0 1n 0)
rref refs ref 50
rfdiv fdivs fdiv 50
vdd vdd 0 {vdd}
vlow hlow 0 0

* PFD, PUMP AND FILTER
xbias hlow iref cml vdd 0 bias
xdiode cml cml vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=4 m=4
xpfd ref fdiv up upb dn dnb vdd 0 pfd
xcp up upb dn dnb pump hlow hlow vdd iref vdd 0 charge_pump
xfilter pump vctrl 0 loop_filter
cvar vctrl 0 1p
.ic v(pump)={vdd/2} v(vctrl)={vdd/2} v(xfilter.zero)={vdd/2}

* LOCK WINDOW
* The cell has its own supply source, so that its current can be read.
vwindow vdd_window 0 {vdd}
xwindow up dn in_window vdd_window 0 lock_window
* The schematic levels above the kit's cells; signoff supplies each kit cell extracted.
.include $ROOT/build/xschem/pfd.spice
.include $ROOT/build/xschem/charge_pump.spice
.include $ROOT/build/xschem/lock_window.spice
* The synchroniser's first flop and the route to the logic, an estimate
cwire in_window 0 5f

.control
set num_threads=1
option klu bypass=1

* PAIRS
* The first run takes an aligned pair, a 2 ns pair, a 0.35 ns pair and errors from 0.55 to
* 1.65 ns in 100 ps. The second takes an aligned pair and the errors in 20 ps steps above the
* largest coarse error that left in_window high, up to the smallest that set it low.
let coarse_count = floor((top - first)/coarse + 0.5) + 1
let pair_size = vector(coarse_count + 3)*coarse - 3*coarse + first
let pair_size[0] = 0
let pair_size[1] = 2n
let pair_size[2] = 0.35n
* Results are kept in the constant plot, so that both runs can reach them. An error side with
* no flag in the sweep reads 99 ns.
let lag_window = 99n
let lead_window = 99n
let lag_big = 0
let lead_big = 0
let lag_small = 0
let lead_small = 0
let supply_lock_ua = 0
let supply_out_ua = 0
let run = 1
while run le 2

  * FDIV EDGES
  * fdiv rises at 3 ns plus the cycle's error and falls with ref. The cycle after the last pair
  * is aligned, and the last verdict is read in it.
  let pairs = length(pair_size)
  let cycles = 2*pairs + 1
  let corners = vector(8*cycles + 2)*0
  let cycle = 0
  while cycle lt cycles
    let error = 0
    if cycle lt 2*pairs
      let error = pair_size[floor(cycle/2)]
    end
    if cycle - 2*floor(cycle/2) gt 0.5
      let error = -error
    end
    let point = 8*cycle + 2
    let corners[point] = cycle*period + 3n + error
    let corners[point + 2] = cycle*period + 3n + error + edge
    let corners[point + 3] = high
    let corners[point + 4] = cycle*period + period/2 + 3n
    let corners[point + 5] = high
    let corners[point + 6] = cycle*period + period/2 + 3n + edge
    let cycle = cycle + 1
  end
  alter @vfdiv[pwl] = corners
  let stop = cycles*period
  tran $&tstep $&stop 0 50p

  * WINDOWS
  * Each cycle's verdict is read 2 ns into the next cycle, before that cycle's pulse ends. A
  * sample past the end of the run would read a clipped vector.
  let last_sample = 2*pairs*period + 2n
  let run_end = time[length(time) - 1]
  if run_end lt last_sample
    echo "Error: the run ends at $&run_end s, before its last verdict at $&last_sample s"
    quit 1
  end
  * An aligned cycle stands for lock, the 2 ns pair for a loop far out of the window.
  if run eq 1
    meas tran supply_aligned avg i(vwindow) from=10n to=20n
    meas tran supply_2ns avg i(vwindow) from=20n to=40n
    let supply_lock_ua = -supply_aligned*1e6
    let supply_out_ua = -supply_2ns*1e6
  end
  linearize v(in_window)
  let flagged = vector(2*pairs)*0 - 1
  let cycle = 0
  while cycle lt 2*pairs
    let index = floor(((cycle + 1)*period + 2n)/tstep + 0.5)
    let flagged[cycle] = v(in_window)[index] lt level
    let cycle = cycle + 1
  end
  if vecmin(flagged) lt 0
    echo "Error: in_window could not be read in every cycle"
    quit 1
  end

  * FIRST RUN
  if run eq 1
    let lag_big = flagged[2]
    let lead_big = flagged[3]
    let lag_small = flagged[4]
    let lead_small = flagged[5]
    let fine_from = top
    let fine_to = first
    foreach side 0 1
      let below = first - step
      let above = 0
      let index = 3
      while index lt pairs
        if above eq 0
          if flagged[2*index + $side]
            let above = pair_size[index]
          else
            let below = pair_size[index]
          end
        end
        let index = index + 1
      end
      if above gt 0
        if below lt fine_from
          let fine_from = below
        end
        if above gt fine_to
          let fine_to = above
        end
      end
    end
    let fine_count = floor((fine_to - fine_from)/step + 0.5)
    if fine_count lt 1
      let run = 2
    else
      let pair_size = vector(fine_count + 1)*step + fine_from
      let pair_size[0] = 0
    end
  end

  * SECOND RUN
  if run eq 2
    let index = pairs - 1
    while index gt 0
      if flagged[2*index]
        let lag_window = pair_size[index]
      end
      if flagged[2*index + 1]
        let lead_window = pair_size[index]
      end
      let index = index - 1
    end
  end
  let run = run + 1
end

* FIGURES
let window_lag_ns = lag_window*1e9
let window_lead_ns = lead_window*1e9
let window_ns = window_lag_ns
if window_lead_ns lt window_lag_ns
  let window_ns = window_lead_ns
end
let flag_2ns = lag_big*lead_big
let pass_035ns = (1 - lag_small)*(1 - lead_small)
print supply_lock_ua
print supply_out_ua
print window_lag_ns
print window_lead_ns
print window_ns
print flag_2ns
print pass_035ns

* CPU TIME
* rusage reports elapsed time in this ngspice build, so the kernel's count for this
* process is printed, in a form that is not read as a figure.
shell exec python3 -c "import os; f = open('/proc/%d/stat' % os.getppid()).read().split(); print('ngspice CPU time (seconds): %.2f' % ((int(f[13]) + int(f[14])) / os.sysconf('SC_CLK_TCK')))"
.endc

.end

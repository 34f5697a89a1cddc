lock window bench

.options method=trap

* SOURCES
* fdiv's edge moves against ref's every cycle. After two aligned cycles come a 2 ns pair and a
* 0.35 ns pair, then the error steps up from 0.55 ns in 20 ps. Within each pair fdiv lags, then
* leads (DN pulses), so the pump's charge cancels and vctrl stays near the centre.
.param period=10n edge=100p first=0.55n step=20p pairs=56 tstep=20p
.csparam period={period} first={first} step={step} pairs={pairs} level={vdd/2}
+ stop={(2*pairs + 7)*period} tstep={tstep}
.func pair(t) {floor(t/period/2)}
.func size(j) {j < 1 ? 0 : (j < 2 ? 2n : (j < 3 ? 0.35n : first + (j - 3)*step))}
.func error(t) {(floor(t/period) - 2*pair(t) < 0.5 ? 1 : -1)*size(pair(t))}
.func ramp(x) {min(max(x/edge, 0), 1)}
.func phase(t) {t - period*floor(t/period)}
vref refs 0 pulse(0 {vdd} 3n {edge} {edge} {period/2 - edge} {period})
bfdiv fdivs 0 v={vdd*(ramp(phase(time) - 3n - error(time)) - ramp(phase(time) - 8n))}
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
* The synchroniser's first flop and the route to the logic, an estimate
cwire in_window 0 5f

.control
set num_threads=1
tran $&tstep $&stop 0 50p

* WINDOWS
* The supply windows end at 40 ns and the last verdict is read 2 ns into the cycle after
* the sweep's last pair. A sample past the end of the run would read a clipped vector.
let last_sample = 2*(pairs + 3)*period + 2n
let run_end = time[length(time) - 1]
if run_end lt last_sample
  echo "Error: the run ends at $&run_end s, before its last verdict at $&last_sample s"
  quit 1
end

* SUPPLY
* An aligned cycle stands for lock, the 2 ns pair for a loop far out of the window.
meas tran supply_aligned avg i(vwindow) from=10n to=20n
meas tran supply_2ns avg i(vwindow) from=20n to=40n
let supply_lock_ua = -supply_aligned*1e6
let supply_out_ua = -supply_2ns*1e6
print supply_lock_ua
print supply_out_ua

linearize v(in_window)

* SAMPLES
* Each cycle's verdict is read 2 ns into the next cycle, before that cycle's pulse ends.
let lag_big = 0
let lead_big = 0
let lag_small = 0
let lead_small = 0
* An error side with no flag in the sweep reads 99 ns.
let lag_window = 99n
let lead_window = 99n
let cycle = 2
while cycle lt 2*(pairs + 3)
  let index = floor(((cycle + 1)*period + 2n)/tstep + 0.5)
  let flagged = v(in_window)[index] lt level
  let pair_index = floor(cycle/2)
  let lag = (cycle - 2*pair_index) lt 0.5
  let size = first + (pair_index - 3)*step
  if pair_index eq 1
    if lag
      let lag_big = flagged
    else
      let lead_big = flagged
    end
  end
  if pair_index eq 2
    if lag
      let lag_small = flagged
    else
      let lead_small = flagged
    end
  end
  if (pair_index gt 2) and flagged
    if lag and (size lt lag_window)
      let lag_window = size
    end
    if (not lag) and (size lt lead_window)
      let lead_window = size
    end
  end
  let cycle = cycle + 1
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

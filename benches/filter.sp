loop filter transimpedance from pump current to vctrl

* PUMP AND OSCILLATOR ESTIMATES
* The 1 TOhm leak stands in for the pump's output resistance. It gives the
* operating point a DC path to VDD/2, the centre of the control window, and
* moves the response by under 1e-6 from 1 kHz up.
* The 1 pF on vctrl is an estimate of the oscillator's varactor load.
vcentre centre 0 {vdd/2}
ipump 0 pump dc 0 ac 1
rleak pump centre 1T
xfilter pump vctrl 0 loop_filter
cvaractor vctrl 0 1p

.control
set num_threads=1

* TIME CONSTANTS OF THE TWO RC BRANCHES
* Each branch's own node gives its time constant, since (v(pump) - v(zero))/v(zero)
* is exactly s R2 C2, and likewise for R3 with all the capacitance on vctrl.
ac lin 1 100k 100k
let w = 2*pi*real(frequency)
let tau2 = imag((v(pump) - v(xfilter.zero))/v(xfilter.zero))/w
let imagb = imag(1/(j(w)*v(pump)))
let wb = w
set tau2 = "$&tau2"
set imagb = "$&imagb"
set wb = "$&wb"

ac lin 1 10meg 10meg
let w = 2*pi*real(frequency)
let tau3 = imag((v(pump) - v(vctrl))/v(vctrl))/w
let imagc = imag(1/(j(w)*v(pump)))
let wc = w
set tau3 = "$&tau3"
set imagc = "$&imagc"
set wc = "$&wc"

ac lin 1 1k 1k
let wa = 2*pi*real(frequency)
let reala = real(1/(j(wa)*v(pump)))

* CAPACITORS FROM THE NODE ADMITTANCE
* The pump node's admittance over s is C1 + C2/(1 + s tau2) + C3/(1 + s tau3).
* Its imaginary part at 100 kHz and 10 MHz gives C2 and C3, its real part at
* 1 kHz gives C1. The resistors' end capacitance falls into the node it sits on,
* and c3 holds the varactor estimate.
let tau2 = $tau2
let tau3 = $tau3
let wb = $wb
let wc = $wc
let ib2 = -wb*tau2/(1 + (wb*tau2)^2)
let ib3 = -wb*tau3/(1 + (wb*tau3)^2)
let ic2 = -wc*tau2/(1 + (wc*tau2)^2)
let ic3 = -wc*tau3/(1 + (wc*tau3)^2)
let det = ib2*ic3 - ib3*ic2
let c2 = ($imagb*ic3 - ib3*$imagc)/det
let c3 = (ib2*$imagc - $imagb*ic2)/det
let c1 = reala - c2/(1 + (wa*tau2)^2) - c3/(1 + (wa*tau3)^2)
let r2 = tau2/c2
let r3 = tau3/c3

* ZERO AND POLES
let ctot = c1 + c2 + c3
let psum = (tau2*(c1 + c3) + tau3*(c1 + c2))/ctot
let pprod = tau2*tau3*c1/ctot
let root = sqrt(psum^2 - 4*pprod)
let zero_khz = 1e-3/(2*pi*tau2)
let pole1_mhz = 1e-6*(psum - root)/(2*pprod)/(2*pi)
let pole2_mhz = 1e-6*(psum + root)/(2*pprod)/(2*pi)
let valid = (c1 gt 0) and (c2 gt 0) and (c3 gt 0) and (r2 gt 0) and (r3 gt 0) and (psum^2 gt 4*pprod)
if not valid
  echo "filter extraction failed"
  quit 1
end
let c1_pf = c1*1e12
let c2_pf = c2*1e12
let c3_pf = c3*1e12
let r2_kohm = r2*1e-3
let r3_kohm = r3*1e-3
echo "c1_pf = $&c1_pf"
echo "c2_pf = $&c2_pf"
echo "c3_pf = $&c3_pf"
echo "r2_kohm = $&r2_kohm"
echo "r3_kohm = $&r3_kohm"
echo "zero_khz = $&zero_khz"
echo "pole1_mhz = $&pole1_mhz"
echo "pole2_mhz = $&pole2_mhz"

* TRANSIMPEDANCE
ac lin 1 100k 100k
let zt_100khz_kohm = 1e-3*mag(v(vctrl))
echo "zt_100khz_kohm = $&zt_100khz_kohm"
ac lin 1 500k 500k
let zt_500khz_kohm = 1e-3*mag(v(vctrl))
let phase_500khz_deg = 180/pi*ph(v(vctrl))
echo "zt_500khz_kohm = $&zt_500khz_kohm"
echo "phase_500khz_deg = $&phase_500khz_deg"
ac lin 1 2meg 2meg
let zt_2mhz_kohm = 1e-3*mag(v(vctrl))
echo "zt_2mhz_kohm = $&zt_2mhz_kohm"

* CPU TIME
* rusage reports elapsed time in this ngspice build, so the kernel's count for this
* process is printed, in a form that is not read as a figure.
shell exec python3 -c "import os; f = open('/proc/%d/stat' % os.getppid()).read().split(); print('ngspice CPU time (seconds): %.2f' % ((int(f[13]) + int(f[14])) / os.sysconf('SC_CLK_TCK')))"
.endc
.end

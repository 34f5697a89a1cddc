serializer at 6 Gb/s clocked by the output buffer

* SUPPLY AND BIAS
* The serializer has its own supply source so that its current is read alone.
* The 50 uA source stands in for the bias cell, as in the buffer bench.
vdd vdd 0 {vdd}
vserializer vserializer 0 {vdd}
iref iref_cml 0 dc 50u

* TANK
* As in the buffer bench: 0.6 V peak differential at 3 GHz through 190 ohm a side.
.param swing=0.6
vtp tpsource 0 dc {vdd/2} sin({vdd/2} {swing/2} 3g 0 0 0)
vtn tnsource 0 dc {vdd/2} sin({vdd/2} {-swing/2} 3g 0 0 0)
rtp tpsource tp 190
rtn tnsource tn 190

* BUFFER AND SERIALIZER
* The 0 V sources read the charge that each clock phase draws from the buffer.
xbuffer tp tn iref_cml clk_out clk_outb vdd 0 out_buffer
vclk clk_out clk 0
vclkb clk_outb clkb 0
xserializer d0 d1 clk clkb dout vserializer 0 serializer

* Estimate of the next driver's input
cload dout 0 10f

* DATA
* Two 3 Gb/s streams of 36 bits, cut 40 bits apart from one PRBS7
* (x^7 + x^6 + 1), with 40 ps edges through 50 ohm. The bits are listed again
* under EXPECTED STREAM.
* Every edge is 200 ps after a rising zero crossing of tp, which is about 30 ps
* (ss) to 90 ps (ff) after the rising edge of clk, as if the data came from
* flip-flops on clk. Edges from about 130 to 50 ps before that edge give bit
* errors at ss.
.param bit={1/3g} edge=40p skew=200p
vd0 d0source 0 pwl(0 0
+ {skew+1*bit-edge/2} 0 {skew+1*bit+edge/2} {vdd} {skew+2*bit-edge/2} {vdd} {skew+2*bit+edge/2} 0
+ {skew+5*bit-edge/2} 0 {skew+5*bit+edge/2} {vdd} {skew+9*bit-edge/2} {vdd} {skew+9*bit+edge/2} 0
+ {skew+11*bit-edge/2} 0 {skew+11*bit+edge/2} {vdd} {skew+12*bit-edge/2} {vdd} {skew+12*bit+edge/2} 0
+ {skew+15*bit-edge/2} 0 {skew+15*bit+edge/2} {vdd} {skew+16*bit-edge/2} {vdd} {skew+16*bit+edge/2} 0
+ {skew+17*bit-edge/2} 0 {skew+17*bit+edge/2} {vdd} {skew+19*bit-edge/2} {vdd} {skew+19*bit+edge/2} 0
+ {skew+21*bit-edge/2} 0 {skew+21*bit+edge/2} {vdd} {skew+24*bit-edge/2} {vdd} {skew+24*bit+edge/2} 0
+ {skew+25*bit-edge/2} 0 {skew+25*bit+edge/2} {vdd} {skew+26*bit-edge/2} {vdd} {skew+26*bit+edge/2} 0
+ {skew+27*bit-edge/2} 0 {skew+27*bit+edge/2} {vdd} {skew+28*bit-edge/2} {vdd} {skew+28*bit+edge/2} 0
+ {skew+30*bit-edge/2} 0 {skew+30*bit+edge/2} {vdd} {skew+35*bit-edge/2} {vdd} {skew+35*bit+edge/2} 0)
vd1 d1source 0 pwl(0 0
+ {skew+1*bit-edge/2} 0 {skew+1*bit+edge/2} {vdd} {skew+4*bit-edge/2} {vdd} {skew+4*bit+edge/2} 0
+ {skew+7*bit-edge/2} 0 {skew+7*bit+edge/2} {vdd} {skew+8*bit-edge/2} {vdd} {skew+8*bit+edge/2} 0
+ {skew+10*bit-edge/2} 0 {skew+10*bit+edge/2} {vdd} {skew+11*bit-edge/2} {vdd} {skew+11*bit+edge/2} 0
+ {skew+13*bit-edge/2} 0 {skew+13*bit+edge/2} {vdd} {skew+15*bit-edge/2} {vdd} {skew+15*bit+edge/2} 0
+ {skew+16*bit-edge/2} 0 {skew+16*bit+edge/2} {vdd} {skew+18*bit-edge/2} {vdd} {skew+18*bit+edge/2} 0
+ {skew+19*bit-edge/2} 0 {skew+19*bit+edge/2} {vdd} {skew+20*bit-edge/2} {vdd} {skew+20*bit+edge/2} 0
+ {skew+21*bit-edge/2} 0 {skew+21*bit+edge/2} {vdd} {skew+23*bit-edge/2} {vdd} {skew+23*bit+edge/2} 0
+ {skew+24*bit-edge/2} 0 {skew+24*bit+edge/2} {vdd} {skew+28*bit-edge/2} {vdd} {skew+28*bit+edge/2} 0
+ {skew+29*bit-edge/2} 0 {skew+29*bit+edge/2} {vdd} {skew+31*bit-edge/2} {vdd} {skew+31*bit+edge/2} 0
+ {skew+34*bit-edge/2} 0 {skew+34*bit+edge/2} {vdd})
rd0 d0source d0 50
rd1 d1source d1 50

.options method=trap

.control
set num_threads=1

* TRANSIENT
* Everything is read on a 0.2 ps grid, from 4 ns, when the buffer's coupling
* capacitors have settled, to 11 ns. A 1 ps step limit in place of 2 ps moved
* the eye margin by 0.03 ps at ss and tt.
tran 0.2p 11.6n 0 2p
let vsupply = v(vdd)[0]
set vsupply = "$&vsupply"
linearize v(dout) vclk#branch vclkb#branch vserializer#branch
let count = 0
let eye_margin_ps = -1
let best = 1000
let high = v(dout) gt $vsupply/2
let step = time[1] - time[0]
let ui = 1/6g
let first = floor(4n/step + 0.5)
let last = floor(11n/step + 0.5)

* The window reads one grid point past 11 ns; a slice past the end of the run is clipped.
if last + 1 gt length(high) - 1
  echo "Error: the read window's end at 11 ns lies past the run's last grid point"
  quit 1
end

* CROSSINGS
* Each crossing of vdd/2 is placed midway between the two grid points around it.
let window = high[first, last]
let later = high[first + 1, last + 1]
let edges = abs(later - window)
let middle = time[first, last] + step/2
let count = mean(edges)*length(edges)

* SAMPLE PHASE
* The mean crossing phase is taken on the unit circle, since a plain mean of
* phases breaks where they wrap. Bits are sampled half a UI from it.
let angle = 2*pi*middle/ui
let cosine = mean(edges*cos(angle))
let sine = mean(edges*sin(angle))
let crossing = ph(cosine + j(sine))/(2*pi)*ui

* EYE MARGIN
* Least distance from any crossing to the nearest sample point. Grid points
* without a crossing get 1 s, so that vecmin passes over them.
let offset = (middle - crossing)/ui
let fraction = offset - floor(offset + 0.5)
let distance = (0.5 - abs(fraction))*ui*edges + (1 - edges)
let eye_margin_ps = 1e12*vecmin(distance)

* EXPECTED STREAM
* Each rising edge of clk takes one bit of each input. d0 leaves while clk is
* high and d1 while it is low.
compose d0bits values 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0
compose d1bits values 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1
let expected = vector(72)
let k = 0
repeat 36
  let expected[2*k] = d0bits[k]
  let expected[2*k + 1] = d1bits[k]
  let k = k + 1
end

* SAMPLES
* Forty output bits from 4.1 ns, each read at its centre.
let sampled = vector(40)
let start = crossing + ui/2 + ui*ceil((4.1n - crossing - ui/2)/ui)
let n = 0
repeat 40
  let index = floor((start + n*ui - time[0])/step + 0.5)
  let sampled[n] = high[index]
  let n = n + 1
end

* ALIGNMENT
* The pipeline delay is found by sliding the samples along the expected
* stream. The fewest mismatches over the 33 positions are the bit errors.
let shift = 0
repeat 33
  let errors = mean(abs(sampled - expected[shift, shift + 39]))*40
  if errors < best
    let best = errors
  end
  let shift = shift + 1
end

* CHECKS
* A PRBS7 slid off its alignment misses about half its bits, so more than
* ten errors means that no position fits.
if count < 10
  echo "dout did not toggle"
  quit 1
end
if eye_margin_ps < 0
  echo "no eye margin"
  quit 1
end
if best > 10
  echo "the output pattern could not be aligned with the expected stream"
  quit 1
end

* SUPPLY AND CLOCK LOAD
* Each clock phase moves its load by vdd twice a period, so the mean of the
* absolute current gives the capacitance.
let supply_ma = -1e3*mean(vserializer#branch[first, last])
let clock_load_ff = 1e15*mean(abs(vclk#branch[first, last]))/(2*3g*$vsupply)
let clockb_load_ff = 1e15*mean(abs(vclkb#branch[first, last]))/(2*3g*$vsupply)
if supply_ma le 0
  echo "no serializer supply current"
  quit 1
end
echo "bit_errors = $&best"
echo "eye_margin_ps = $&eye_margin_ps"
echo "supply_ma = $&supply_ma"
echo "clock_load_ff = $&clock_load_ff"
echo "clockb_load_ff = $&clockb_load_ff"

* CPU TIME
* rusage reports elapsed time in this ngspice build, so the kernel's count for this
* process is printed, in a form that is not read as a figure.
shell exec python3 -c "import os; f = open('/proc/%d/stat' % os.getppid()).read().split(); print('ngspice CPU time (seconds): %.2f' % ((int(f[13]) + int(f[14])) / os.sysconf('SC_CLK_TCK')))"
.endc
.end

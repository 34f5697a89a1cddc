output buffer duty cycle at 3 GHz

* SUPPLY AND BIAS
* The 50 uA source stands in for the bias cell, which sinks it out of iref_cml.
vdd vdd 0 {vdd}
iref iref_cml 0 dc 50u

* TANK
* The swing is the peak differential amplitude, 0.6 V at the low end of the
* tank's range. Each side has 190 ohm, half the 377 ohm parallel resistance of
* a Q 10 tank with 2 nH at 3 GHz, as an estimate of the source impedance.
* The tank's common mode comes from the core on vdd_osc, but the coupling
* capacitors block it, so the sources sit at vdd/2 at every corner.
.param swing=0.6
vtp tpsource 0 dc {vdd/2} ac 0.5 sin({vdd/2} {swing/2} 3g 0 0 0)
vtn tnsource 0 dc {vdd/2} ac 0.5 180 sin({vdd/2} {-swing/2} 3g 0 0 0)
rtp tpsource tp 190
rtn tnsource tn 190

xbuffer tp tn iref_cml clk_out clk_outb vdd 0 out_buffer

* SERIALIZER
* The real serializer loads clk_out and clk_outb, on its own supply so that
* supply_ma stays the buffer's. Its inputs toggle, d0 every bit and d1 every
* second bit, so that every latch and both mux gates switch as in use and the
* mux sees all four pairs of inputs. The data edges are 200 ps after a rising
* zero crossing of tp, as in the serializer bench. With both inputs tied low or
* high instead, the duty cycle moved by less than 0.2 % at tt and ff.
vserializer vserializer 0 {vdd}
xserializer d0 d1 clk_out clk_outb dout vserializer 0 serializer
vd0 d0source 0 pulse(0 {vdd} 180p 40p 40p 293.3p 666.7p)
vd1 d1source 0 pulse(0 {vdd} 180p 40p 40p 626.7p 1333.3p)
rd0 d0source d0 50
rd1 d1source d1 50

* Estimate of the next driver's input
cload dout 0 10f

.options method=trap

.control
set num_threads=1

* INPUT CAPACITANCE
* Small-signal, at the tank's common mode, with a differential drive.
ac lin 1 3g 3g
let input_cap_ff = 1e15*imag(-i(vtp)/v(tp))/(2*pi*3e9)
echo "input_cap_ff = $&input_cap_ff"

* DUTY CYCLE AND SUPPLY CURRENT
* The duty cycle is the high time over whole periods, from 4 ns, when the
* coupling capacitors have settled, to 9 ns. Resampling on a 0.1 ps grid reads
* each edge to 0.1 ps. The window must hold exactly 30 edges of clk_out.
tran 0.1p 9n 0 6.67p
let vhalf = v(vdd)[0]/2
set vhalf = "$&vhalf"
linearize v(clk_out) vdd#branch
let high = v(clk_out) gt $vhalf
let step = time[1] - time[0]
let first = floor(4n/step + 0.5)
let last = floor(9n/step + 0.5) - 1
let window = high[first, last]
let later = high[first + 1, last + 1]
let edges = mean(abs(later - window))*length(window)
let duty_pct = 100*mean(window)
let supply_ma = -1e3*mean(vdd#branch[first, last])
let valid = abs(edges - 30) lt 0.5
if not valid
  echo "clk_out did not toggle at 3 GHz"
  quit 1
end
echo "duty_pct = $&duty_pct"
echo "supply_ma = $&supply_ma"
.endc
.end

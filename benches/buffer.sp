output buffer duty cycle at 3 GHz

* SUPPLY AND BIAS
* The bias cell sinks iref_cml as on the chip, on its own supply so that supply_ma stays
* the buffer's. Its pump output is tied off as in the oscillator's own runs.
vdd vdd 0 {vdd}
vbias vdd_bias 0 {vdd}
xbias 0 vdd_bias iref_cml vdd_bias 0 bias

* TANK
* The buffer sees the tank's own impedance: the coil's model, a capacitance that tunes
* it to 3 GHz with the buffer and the coil's oxide across it, and the core as a 3 GHz
* current into the tank's 355 ohm parallel resistance. The swing is 0.59 V peak
* differential (printed as tank_swing_v), the low end of the tank's range, and its
* edges are the tank's own, shaped by the buffer's kickback into the tank's impedance.
* The common mode is held at vdd/2 through 10 kohm a side, because the buffer's
* coupling capacitors block the core's own level.
.include spice/coil.spice
.param swing=0.6 ctank=2.77p icore={swing/355}
xcoil tp tn 0 coil
ctank_p tp 0 {ctank}
ctank_n tn 0 {ctank}
icore tn tp dc 0 ac 1 sin(0 {icore} 3g 0 0 0)
vcommon common 0 {vdd/2}
rcommon_p tp common 10k
rcommon_n tn common 10k

* The zero-volt sources read the current into the buffer's inputs.
vinput_p tp tp_in 0
vinput_n tn tn_in 0
xbuffer tp_in tn_in iref_cml clk_out clk_outb vdd 0 out_buffer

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
* Small-signal, at the tank's common mode, with the tank's differential drive.
ac lin 1 3g 3g
let input_cap_ff = 1e15*imag(i(vinput_p)/v(tp_in))/(2*pi*3e9)
echo "input_cap_ff = $&input_cap_ff"

* DUTY CYCLE AND SUPPLY CURRENT
* The duty cycle is the high time over whole periods, from 4 ns, when the
* coupling capacitors have settled, to 9 ns. Resampling on a 0.1 ps grid reads
* each edge to 0.1 ps. The window must hold exactly 30 edges of clk_out.
tran 0.1p 9n 0 6.67p
let tank_swing_v = vecmax(abs(v(tp) - v(tn))*(time ge 4n))
set tank_swing_v = "$&tank_swing_v"
let vhalf = v(vdd)[0]/2
set vhalf = "$&vhalf"
linearize v(clk_out) vdd#branch
let high = v(clk_out) gt $vhalf
let step = time[1] - time[0]
let first = floor(4n/step + 0.5)
let last = floor(9n/step + 0.5) - 1

* The window reads up to the grid point at 9 ns; a slice past the end of the run is clipped.
if last + 1 gt length(high) - 1
  echo "Error: the window's end at 9 ns lies past the run's last grid point"
  quit 1
end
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
echo "tank_swing_v = $tank_swing_v"

* CPU TIME
* rusage reports elapsed time in this ngspice build, so the kernel's count for this
* process is printed, in a form that is not read as a figure.
shell exec python3 -c "import os; f = open('/proc/%d/stat' % os.getppid()).read().split(); print('ngspice CPU time (seconds): %.2f' % ((int(f[13]) + int(f[14])) / os.sysconf('SC_CLK_TCK')))"
.endc
.end

Output buffer duty cycle at 3 GHz

* SUPPLY AND BIAS
* The bias cell sinks iref_cml as on the chip, on its own supply so that supply_ma stays
* the buffer's. Its pump output is tied off as in the oscillator's own runs.
vdd vdd 0 {vdd}
vbias vdd_bias 0 {vdd}
xbias 0 vdd_bias iref_cml vdd_bias 0 bias

* TANK
* The buffer sees the tank's own impedance: the coil's model, a capacitance that tunes
* it to 3 GHz with the buffer and the coil's oxide across it, and the core as a 3 GHz
* current into the tank's 355 ohm parallel resistance. The current is the carrier times
* an envelope in volts of peak differential swing, over 350 ohm because the buffer's
* input loading takes 1.4 % off the swing. The control section sets the envelope to
* the corner's two swings. The common mode is held at vdd/2 through 10 kohm a side,
* because the buffer's coupling capacitors block the core's own level.
.include spice/coil.spice
.param ctank=2.77p
xcoil tp tn 0 coil
ctank_p tp 0 {ctank}
ctank_n tn 0 {ctank}
icore tn tp dc 0 ac 1
vcarrier carrier 0 sin(0 1 3g)
venvelope envelope 0 pwl(0 0 1n 0)
bcore tn tp i = v(envelope)*v(carrier)/350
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

* Corner as the control section sees it
.csparam supply={vdd}
.csparam nfet_shift={sw_vth0_sky130_fd_pr__nfet_01v8}

.options method=trap

.control
set num_threads=1

* INPUT CAPACITANCE
* Small-signal, at the tank's common mode, with the tank's differential drive.
ac lin 1 3g 3g
let input_cap_ff = 1e15*imag(i(vinput_p)/v(tp_in))/(2*pi*3e9)
echo "input_cap_ff = $&input_cap_ff"

* TANK SWING AT EACH CORNER
* Peak differential swing of the extracted oscillator on the loaded rig in the osc bench
* of the CI run of 9b0f40a (its runs at codes 0 and 63, at both edges of the vctrl window),
* the larger of the two edges at code 0 and the smaller at code 63. A corner that is not
* in the table has no measured swing and fails the run.
let celsius = $temp
let at_tt = abs(supply - 1.8) lt 1m and abs(celsius - 25) lt 0.1 and abs(nfet_shift) lt 1u
let at_ss = abs(supply - 1.71) lt 1m and abs(celsius - 125) lt 0.1 and abs(nfet_shift - 0.015) lt 1u
let at_ff = abs(supply - 1.89) lt 1m and abs(celsius + 40) lt 0.1 and abs(nfet_shift + 0.015) lt 1u
if at_tt + at_ss + at_ff ne 1
  echo "Error: no tank swing is known at $&supply V, $&celsius C and an nfet threshold shift of $&nfet_shift V"
  quit 1
end
let swing_code0 = 1.897*at_tt + 1.724*at_ss + 2.060*at_ff
let swing_code63 = 1.721*at_tt + 1.433*at_ss + 1.942*at_ff
set swing_code0 = "$&swing_code0"
set swing_code63 = "$&swing_code63"

* DRIVE
* Code 0's swing, then code 63's from cycle 32. The first 0.62 ns run at twice the
* envelope, about 0.7 of the tank's time constant, so that the tank reaches its swing
* within two cycles.
let overdrive = 2*swing_code0
alter @venvelope[pwl] = [ 0 $&overdrive 0.62n $&overdrive 0.63n $swing_code0 10.667n $swing_code0 10.677n $swing_code63 ]

* DUTY CYCLE AND SUPPLY CURRENT
* The first swing needs 28 cycles before the self-biased first inverters settle, and
* the second 8 after the step. Resampling on a 0.1 ps grid reads each edge to 0.1 ps.
tran 0.1p 14.7n 0 6.67p
let vhalf = v(vdd)[0]/2
set vhalf = "$&vhalf"
linearize v(tp) v(tn) v(clk_out) v(clk_outb) vdd#branch

* WINDOWS
* Four cycles each, one whole period of the serializer's data, from cycle 28 at code 0's
* swing and from cycle 40 at code 63's. Each must hold exactly 8 edges of each output.
let step = time[1] - time[0]
let period = 1/3e9
let duty = unitvec(4)*0
let swing = unitvec(2)*0
let supply_window = unitvec(2)*0
let index = 0
foreach start 28 40
  let first = floor($start*period/step + 0.5)
  let last = first + floor(4*period/step + 0.5) - 1

  * The slices read up to one grid point past the window, and a slice past the end of the run is clipped.
  if last + 1 gt length(time) - 1
    echo "Error: the window from cycle $start lies past the run's last grid point"
    quit 1
  end
  let swing[index] = vecmax(abs(v(tp)[first, last] - v(tn)[first, last]))
  let supply_window[index] = -1e3*mean(vdd#branch[first, last])
  let output_index = 0
  foreach output clk_out clk_outb

    * A vector that cannot be read leaves no edges rather than the last output's.
    let high = 0
    let edges = 0
    let high = v($output) gt $vhalf
    let edges = mean(abs(high[first + 1, last + 1] - high[first, last]))*(last - first + 1)
    if abs(edges - 8) gt 0.5
      echo "Error: $output did not toggle at 3 GHz in the window from cycle $start"
      quit 1
    end
    let duty[2*index + output_index] = 100*mean(high[first, last])
    let output_index = output_index + 1
  end
  let index = index + 1
end

* Each window must see its own swing, so a drive that missed it fails the run.
let target = unitvec(2)*$swing_code0
let target[1] = $swing_code63
if vecmax(abs(swing/target - 1)) gt 0.03
  echo "Error: the tank's swing missed its target by more than 3 %"
  quit 1
end

* WORST OUTPUT
* The duty cycle farthest from 50 % of either output at either swing
let duty_pct = duty[0]
let candidate = 1
while candidate lt 4
  if abs(duty[candidate] - 50) gt abs(duty_pct - 50)
    let duty_pct = duty[candidate]
  end
  let candidate = candidate + 1
end
let duty_out_code0_pct = duty[0]
let duty_outb_code0_pct = duty[1]
let duty_out_code63_pct = duty[2]
let duty_outb_code63_pct = duty[3]
let tank_swing_code0_v = swing[0]
let tank_swing_code63_v = swing[1]
let supply_ma = vecmax(supply_window)
echo "duty_out_code0_pct = $&duty_out_code0_pct"
echo "duty_outb_code0_pct = $&duty_outb_code0_pct"
echo "duty_out_code63_pct = $&duty_out_code63_pct"
echo "duty_outb_code63_pct = $&duty_outb_code63_pct"
echo "duty_pct = $&duty_pct"
echo "supply_ma = $&supply_ma"
echo "tank_swing_code0_v = $&tank_swing_code0_v"
echo "tank_swing_code63_v = $&tank_swing_code63_v"

* CPU TIME
* rusage reports elapsed time in this ngspice build, so the kernel's count for this
* process is printed, in a form that is not read as a figure.
shell exec python3 -c "import os; f = open('/proc/%d/stat' % os.getppid()).read().split(); print('ngspice CPU time (seconds): %.2f' % ((int(f[13]) + int(f[14])) / os.sysconf('SC_CLK_TCK')))"
.endc
.end

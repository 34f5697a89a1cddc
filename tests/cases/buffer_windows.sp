buffer bench windows read from known clocks

* Ideal 3 GHz clocks with 1 ps edges, high for 150 ps (45 %) and 176.667 ps (53 %) at half
* supply, a tank swing of 1.9 V peak differential up to cycle 32 and 1.7 V after it, and
* 1.8 mA from the supply.
vdd vdd 0 1.8
rload vdd 0 1k
vout clk_out 0 pulse(0 1.8 0 1p 1p 149p 333.3333p)
voutb clk_outb 0 pulse(0 1.8 0 1p 1p 175.667p 333.3333p)
vcarrier carrier 0 sin(0 1 3g)
btank_p tp 0 v = 0.9 + 0.5*(time < 10.667n ? 1.9 : 1.7)*v(carrier)
btank_n tn 0 v = 0.9 - 0.5*(time < 10.667n ? 1.9 : 1.7)*v(carrier)

.control
set num_threads=1
set swing_code0 = 1.9
set swing_code63 = 1.7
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

.endc
.end

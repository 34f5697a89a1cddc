Oscillator tuning curves of all 64 codes
.include $ROOT/spice/coil.spice
.include $ROOT/spice/oscillator.spice

* SUPPLY, CONTROL AND CODE
* The control loop below sets these sources for every point.
vdd vdd 0 {vdd}
vctrl vctrl 0 {vdd/2}
vband0 band0 0 0
vband1 band1 0 0
vband2 band2 0 0
vband3 band3 0 0
vband4 band4 0 0
vband5 band5 0 0

xosc tp tn vctrl band0 band1 band2 band3 band4 band5 vdd 0 oscillator

* LOADS
* Next stages, estimated until they exist (15 fF for the divider buffer, 25 fF for the CML input)
cdiv_p tp 0 15f
cdiv_n tn 0 15f
ccml_p tp 0 25f
ccml_n tn 0 25f

* Held during the operating point only, without uic. The coil then carries about 48 mA at t = 0,
* which starts the tank at full swing while every bias node sits at its DC value.
.ic v(tp)={vdd/2+0.09} v(tn)={vdd/2-0.09}
.save v(tp) v(tn)

.control
set num_threads=1
option method=trap

* WINDOW
* The frequency falls as vctrl rises, so f_high is taken at 0.40 V and f_low at vdd - 0.40 V.
* kvco_mhz_v is the magnitude of the slope over vdd/2 +- 0.05 V.
let supply = @vdd[dc]
let window = vector(5)*0
let window[0] = 0.40
let window[1] = supply/2-0.05
let window[2] = supply/2
let window[3] = supply/2+0.05
let window[4] = supply-0.40
let f_high = vector(64)*0
let f_mid = vector(64)*0
let f_low = vector(64)*0
let kvco = vector(64)*0
let point = vector(5)*0

* SWEEP
let codes = vector(64)
let count_codes = length(codes)
let n = 0
while n < count_codes
  let code = codes[n]
  alter vband0 dc = supply*(floor(code/1)-2*floor(code/2))
  alter vband1 dc = supply*(floor(code/2)-2*floor(code/4))
  alter vband2 dc = supply*(floor(code/4)-2*floor(code/8))
  alter vband3 dc = supply*(floor(code/8)-2*floor(code/16))
  alter vband4 dc = supply*(floor(code/16)-2*floor(code/32))
  alter vband5 dc = supply*(floor(code/32)-2*floor(code/64))
  let index = 0
  while index < 5
    let level = window[index]
    alter vctrl dc = level
    tran 6p 10n
    let vdiff = v(tp)-v(tn)
    meas tran t_first when vdiff=0 rise=1 from=4n
    meas tran t_last when vdiff=0 rise=13 from=4n
    let point[index] = 12/(t_last-t_first)/1e9
    destroy
    let index = index + 1
  end
  let f_high[code] = point[0]
  let f_mid[code] = point[2]
  let f_low[code] = point[4]
  let kvco[code] = (point[1]-point[3])/0.1*1e3
  let value_low = f_low[code]
  let value_mid = f_mid[code]
  let value_high = f_high[code]
  let value_kvco = kvco[code]
  echo "code $&code f_low = $&value_low f_mid = $&value_mid f_high = $&value_high kvco_mhz_v = $&value_kvco"
  let n = n + 1
end

* SUMMARY
* Codes in use: centre frequency within 2.92 to 3.06 GHz, plus one neighbour on each side.
let used = vector(64)*0
let code = 0
while code < 64
  if f_mid[code] ge 2.92
    if f_mid[code] le 3.06
      let used[code] = 1
      if code gt 0
        let used[code-1] = 1
      end
      if code lt 63
        let used[code+1] = 1
      end
    end
  end
  let code = code + 1
end

let kvco_sum = 0
let codes_in_use = 0
let code = 0
while code < 64
  if used[code] gt 0.5
    let kvco_sum = kvco_sum + kvco[code]
    let codes_in_use = codes_in_use + 1
  end
  let code = code + 1
end
if codes_in_use lt 1
  echo "no code reaches 2.92 to 3.06 GHz at the window centre"
  quit 1
end
let kvco_mean_mhz_v = kvco_sum/codes_in_use

let kvco_spread_pct = 0
let overlap_mhz = 1e6
let code = 0
while code < 64
  if used[code] gt 0.5
    let deviation = abs(kvco[code]-kvco_mean_mhz_v)/kvco_mean_mhz_v*100
    if deviation gt kvco_spread_pct
      let kvco_spread_pct = deviation
    end
    if code lt 63
      if used[code+1] gt 0.5
        let overlap = (f_high[code+1]-f_low[code])*1e3
        if overlap lt overlap_mhz
          let overlap_mhz = overlap
        end
      end
    end
  end
  let code = code + 1
end

let low_ghz = vecmin(f_low)
let high_ghz = vecmax(f_high)
print low_ghz high_ghz overlap_mhz kvco_mean_mhz_v kvco_spread_pct codes_in_use
.endc
.end

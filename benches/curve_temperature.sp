* Output against temperature at the trimmed code and at code 32
.include circuits/vref.spice
.include benches/vref_dut.inc
.include benches/windows.inc
.nodeset v(xdut.pbias)={vdd-0.45} v(xdut.nbias)=0.45

.control
set noaskquit
set wr_singlescale
set wr_vecnames

* corner supply, kept for after the trim
op
let corner_vdd = v(vdd)
set corner_vdd = "$&corner_vdd"

* trim condition
* Every reset restores the corner's temperature, so the trim temperature is set after each one.
alterparam vdd=1.8
reset
option temp=27

* successive approximation, the output rises with the code
set code = 0
foreach bit 32 16 8 4 2 1
  let trial = $code + $bit
  set trial = "$&trial"
  alterparam code=$trial
  reset
  option temp=27
  op
  let low = v(out) lt 0.8
  if low
    set code = "$trial"
  end
end

* keep the neighbour that lands closer to 0.8 V
alterparam code=$code
reset
option temp=27
op
let below = 0.8 - v(out)
set below = "$&below"
let next = $code + 1
if next lt 64
  set next = "$&next"
  alterparam code=$next
  reset
  option temp=27
  op
  let above = v(out) - 0.8
  if above lt $below
    set code = "$next"
  end
end

* trim point at the chosen code
alterparam code=$code
reset
option temp=27
op
let trim_temp_c = v(temperature)
let trim_vdd_v = v(vdd)
set trim_temp = "$&trim_temp_c"
set trim_vdd = "$&trim_vdd_v"

* sweep at the trimmed code, corner supply
alterparam vdd=$corner_vdd
reset
dc temp -40 85 5
set trimmed_sweep = $curplot
let temperature_c = v(temperature)
let out_trimmed_v = v(out)
let bias_trimmed_ua = i(vmonitor)*1e6
let vcore_trimmed_v = v(xdut.vcore)
meas dc trimmed_27 find v(out) at=27
meas dc bias_27 find i(vmonitor) at=27
let box_trimmed = (vecmax(v(out)) - vecmin(v(out)))/trimmed_27/125*1e6
set vout_trimmed = "$&trimmed_27"
set bias = "$&bias_27"
set box_trimmed = "$&box_trimmed"

* sweep at the typical code, corner supply
alterparam code=32
reset
dc temp -40 85 5
let out_code32_v = v(out)
let bias_code32_ua = i(vmonitor)*1e6
let vcore_code32_v = v(xdut.vcore)
meas dc code32_27 find v(out) at=27
let box_code32 = (vecmax(v(out)) - vecmin(v(out)))/code32_27/125*1e6
set vout_code32 = "$&code32_27"
set box_code32 = "$&box_code32"

* both sweeps side by side, and both curves into one file in the run folder
let temperature_c = {$trimmed_sweep}.temperature_c
let out_trimmed_v = {$trimmed_sweep}.out_trimmed_v
let bias_trimmed_ua = {$trimmed_sweep}.bias_trimmed_ua
let vcore_trimmed_v = {$trimmed_sweep}.vcore_trimmed_v
wrdata curve_temperature.txt temperature_c out_trimmed_v out_code32_v bias_trimmed_ua bias_code32_ua

* live circuit over both sweeps
let live = vecmin(bias_trimmed_ua) ge bias_low and vecmax(bias_trimmed_ua) le bias_high
let live = live and vecmin(bias_code32_ua) ge bias_low and vecmax(bias_code32_ua) le bias_high
let live = live and vecmin(out_trimmed_v) ge out_low and vecmax(out_trimmed_v) le out_high
let live = live and vecmin(out_code32_v) ge out_low and vecmax(out_code32_v) le out_high
let live = live and vecmin(vcore_trimmed_v) ge vcore_low and vecmax(vcore_trimmed_v) le vcore_high
let live = live and vecmin(vcore_code32_v) ge vcore_low and vecmax(vcore_code32_v) le vcore_high

* figures, only with a live circuit at every point
let ibias_ua = $bias*1e6
let trim_code = $code
let trim_temp_c = $trim_temp
let trim_vdd_v = $trim_vdd
let vout_trimmed_27_v = $vout_trimmed
let box_trimmed_ppm = $box_trimmed
let vout_code32_27_v = $vout_code32
let box_code32_ppm = $box_code32
let dead = 1 - live
foreach name ibias_ua trim_code trim_temp_c trim_vdd_v vout_trimmed_27_v box_trimmed_ppm vout_code32_27_v box_code32_ppm
  if live
    let value = $name
    echo "$name = $&value"
  end
  if dead
    echo "$name = nan"
  end
end
.endc
.end

* Output against supply at the trimmed code, 27 C
.include circuits/vref.spice
.include benches/vref_dut.inc
.include benches/windows.inc
.nodeset v(xdut.pbias)={vdd-0.45} v(xdut.nbias)=0.45

.control
set noaskquit
set wr_singlescale
set wr_vecnames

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

* sweep the supply down from 1.98 V to 0.8 V at the trim point
* Below about 0.4 V the solver steps its sources to converge and some points keep v(vdd) at
* 1.8 V (out near 0.1 V at 0.24 to 0.35 V, fast_hot), so the sweep stops at 0.8 V, well below the
* drop-out near 1.35 V, and every point must hold the supply that the sweep set. Only Vdd is
* swept. The trim drives and the monitor's supply stay at their 1.8 V levels, so a high pin sits
* above vdd below 1.8 V, which only drives its inverter's nfet harder.
dc vdd 1.98 0.8 -0.01
let supply_v = v(vdd)
let stale = vecmax(abs(supply_v - (1.98 - 0.01*vector(length(supply_v))))) gt 1e-3
let out_v = v(out)
let bias_ua = i(vmonitor)*1e6
let vcore_v = v(xdut.vcore)
set trimmed_plot = "$curplot"

* output at the ends of the supply range and at the trim supply
meas dc out_1v62 find v(out) at=1.62
meas dc out_1v8 find v(out) at=1.8
meas dc out_1v98 find v(out) at=1.98
meas dc bias_1v8 find i(vmonitor) at=1.8
let line = abs(out_1v98 - out_1v62)/0.36*1e3

* drop-out, the highest supply at which out is more than 1% away from its value at 1.8 V
let outside = abs(out_v - out_1v8) gt 0.01*out_1v8
let dropout = vecmax(outside*supply_v)

* the same sweep at both ends of the trim range
* Each sweep makes its own plot, so its curve and drop-out are copied back to the trimmed one.
foreach end 0 63
  alterparam code=$end
  reset
  option temp=27
  op
  dc vdd 1.98 0.8 -0.01
  let out_end = v(out)
  let stale_end = vecmax(abs(v(vdd) - (1.98 - 0.01*vector(length(v(vdd)))))) gt 1e-3
  meas dc out_end_1v8 find v(out) at=1.8
  let outside_end = abs(out_end - out_end_1v8) gt 0.01*out_end_1v8
  let dropout_end = vecmax(outside_end*v(vdd))
  set end_plot = "$curplot"
  setplot $trimmed_plot
  let out_code{$end}_v = {$end_plot}.out_end
  let dropout_code{$end}_v = {$end_plot}.dropout_end
  let stale = stale or {$end_plot}.stale_end
end
wrdata curve_supply.txt supply_v out_v bias_ua vcore_v out_code0_v out_code63_v

* live circuit over the supply range
* Points below 1.62 V are replaced by each window's lower edge, so that only the supply range is
* judged, and a sweep with a point off its supply counts as dead.
let below = supply_v lt 1.619
let live = vecmin(bias_ua*(1 - below) + below*bias_low) ge bias_low and vecmax(bias_ua*(1 - below)) le bias_high
let live = live and vecmin(out_v*(1 - below) + below*out_low) ge out_low and vecmax(out_v*(1 - below)) le out_high
let live = live and vecmin(vcore_v*(1 - below) + below*vcore_low) ge vcore_low and vecmax(vcore_v*(1 - below)) le vcore_high
let live = live and not stale

* figures, only with a live circuit over the supply range
let ibias_ua = bias_1v8*1e6
let trim_code = $code
let trim_temp_c = $trim_temp
let trim_vdd_v = $trim_vdd
let vout_1v62_v = out_1v62
let vout_1v8_v = out_1v8
let vout_1v98_v = out_1v98
let line_mv_per_v = line
let dropout_v = dropout
let dead = 1 - live
foreach name ibias_ua trim_code trim_temp_c trim_vdd_v vout_1v62_v vout_1v8_v vout_1v98_v line_mv_per_v dropout_v dropout_code0_v dropout_code63_v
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

* Enable, standby and restart, 1 uA load on 50 pF
.include circuits/vref.spice
.include benches/vref_dut.inc
.include benches/windows.inc
.param rload=800k

.control
set noaskquit
option method=gear
save vdd out xdut.vcore vdd#branch vmonitor#branch

* final values at the corner supply, en high
op
let supply_now = v(vdd)
set supply = "$&supply_now"
let final_v = v(out)
let final_bias_ua = i(vmonitor)*1e6
let final_ok = final_v ge out_low and final_v le out_high
let final_ok = final_ok and final_bias_ua ge bias_low and final_bias_ua le bias_high
let final_ok = final_ok and v(xdut.vcore) ge vcore_low and v(xdut.vcore) le vcore_high
set final_out = "$&final_v"
set bias = "$&final_bias_ua"
set live = "$&final_ok"
echo "corner supply $supply V: final out $final_out V, bias $bias uA, live $live"

* case standby: en held low through the supply ramp, raised at 100 us and dropped at 700 us
alter @venable[pwl] = [ 0 0 100e-6 0 100.1e-6 $supply 700e-6 $supply 700.1e-6 0 ]
tran 0.2u 800u

* standby current and out, before en rises
meas tran standby_supply avg i(vdd) from=50u to=100u
meas tran out_before find v(out) at=100u
let standby_na = -standby_supply*1e9
set standby = "$&standby_na"

* settling and overshoot after en rises
let window = time ge 100.1e-6 and time le 700e-6
let outside = abs(v(out) - $final_out) gt 0.01*$final_out
let last_outside = vecmax(outside*window*time)
if last_outside lt 100.1e-6
  let last_outside = 100.1e-6
end
let settle = (last_outside - 100.1e-6)*1e6
let peak = vecmax(v(out)*window)
let overshoot = (peak - $final_out)/$final_out*100
if overshoot lt 0
  let overshoot = 0
end
set settle_worst = "$&settle"
set overshoot_worst = "$&overshoot"
echo "case standby: $standby nA with en low, settles in $&settle us, overshoot $&overshoot %"

* out falling after en drops
* A trace that never falls below 80 mV reads as the whole 100 us left in the run.
let after = time ge 700.1e-6
let below = v(out) lt 0.08
let first_below = vecmin(after*below*time + (1 - after*below)*800e-6)
let fall_us = (first_below - 700.1e-6)*1e6
meas tran out_after find v(out) at=800u
let out_level = abs(out_before)
if abs(out_after) gt out_level
  let out_level = abs(out_after)
end
let standby_out_mv = out_level*1e3
set fall = "$&fall_us"
set standby_out = "$&standby_out_mv"
echo "case standby: out below 80 mV $fall us after en drops, out with en low $standby_out mV"

* cases that raise en at another moment
* case 1 is ramp, case 2 is pulse
foreach case 1 2
  if $case eq 1
    * en rises 5 us into the 10 us supply ramp and follows the supply from there
    alter @venable[pwl] = [ 0 0 5e-6 0 5.1e-6 $supply 10e-6 $supply ]
    set restart = 5.1e-6
    set stop = 600e-6
  else
    * a 10 us low pulse on a settled part
    alter @venable[pwl] = [ 0 0 10e-6 $supply 300e-6 $supply 300.1e-6 0 310e-6 0 310.1e-6 $supply ]
    set restart = 310.1e-6
    set stop = 900e-6
  end
  tran 0.2u $stop
  let window = time ge $restart
  let outside = abs(v(out) - $final_out) gt 0.01*$final_out
  let last_outside = vecmax(outside*window*time)
  if last_outside lt $restart
    let last_outside = $restart
  end
  let settle = (last_outside - $restart)*1e6
  let peak = vecmax(v(out)*window)
  let overshoot = (peak - $final_out)/$final_out*100
  if overshoot lt 0
    let overshoot = 0
  end
  if $case eq 1
    set casename = ramp
  else
    set casename = pulse
  end
  echo "case $casename: settles in $&settle us, overshoot $&overshoot %"
  if settle gt $settle_worst
    set settle_worst = "$&settle"
  end
  if overshoot gt $overshoot_worst
    set overshoot_worst = "$&overshoot"
  end
end

* case low_supply: en raised at 100 us on a 1.62 V supply
alterparam vdd=1.62
reset
op
let low_final_v = v(out)
let low_bias_ua = i(vmonitor)*1e6
let low_ok = low_final_v ge out_low and low_final_v le out_high
let low_ok = low_ok and low_bias_ua ge bias_low and low_bias_ua le bias_high
let low_ok = low_ok and v(xdut.vcore) ge vcore_low and v(xdut.vcore) le vcore_high
set low_final = "$&low_final_v"
if low_ok eq 0
  set live = 0
end
alter @venable[pwl] = [ 0 0 100e-6 0 100.1e-6 1.62 ]
tran 0.2u 620u
let window = time ge 100.1e-6
let outside = abs(v(out) - $low_final) gt 0.01*$low_final
let last_outside = vecmax(outside*window*time)
if last_outside lt 100.1e-6
  let last_outside = 100.1e-6
end
let settle = (last_outside - 100.1e-6)*1e6
let peak = vecmax(v(out)*window)
let overshoot = (peak - $low_final)/$low_final*100
if overshoot lt 0
  let overshoot = 0
end
echo "case low_supply: final out $low_final V, settles in $&settle us, overshoot $&overshoot %"
if settle gt $settle_worst
  set settle_worst = "$&settle"
end
if overshoot gt $overshoot_worst
  set overshoot_worst = "$&overshoot"
end

* figures, only with a live circuit at every final point
let ibias_ua = $bias
let standby_na = $standby
let standby_out_mv = $standby_out
let settle_us = $settle_worst
let overshoot_pct = $overshoot_worst
let fall_us = $fall
let live = $live
let dead = 1 - live
foreach name ibias_ua standby_na standby_out_mv settle_us overshoot_pct fall_us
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

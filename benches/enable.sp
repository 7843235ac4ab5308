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

* cases, each its own transient
* standby: en held low through the supply ramp, raised at 100 us and dropped at 700 us
* ramp: en rises 5 us into the 10 us supply ramp and follows the supply from there
* pulse: a 10 us low pulse on a settled part
* low_supply: en raised at 100 us on a 1.62 V supply, last since it changes the supply
* Each case is judged from the moment en rises to the end of its window.
set cases = ( standby ramp pulse low_supply )
set restarts = ( 100.1e-6 5.1e-6 310.1e-6 100.1e-6 )
set window_ends = ( 700e-6 600e-6 900e-6 620e-6 )
set stops = ( 800e-6 600e-6 900e-6 620e-6 )
set settle_worst = 0
set overshoot_worst = 0
foreach index 1 2 3 4
  set case = $cases[$index]
  set restart = $restarts[$index]
  set window_end = $window_ends[$index]
  set stop = $stops[$index]
  set reference = $final_out
  if $index eq 1
    alter @venable[pwl] = [ 0 0 100e-6 0 100.1e-6 $supply 700e-6 $supply 700.1e-6 0 ]
  end
  if $index eq 2
    alter @venable[pwl] = [ 0 0 5e-6 0 5.1e-6 $supply 10e-6 $supply ]
  end
  if $index eq 3
    alter @venable[pwl] = [ 0 0 10e-6 $supply 300e-6 $supply 300.1e-6 0 310e-6 0 310.1e-6 $supply ]
  end
  if $index eq 4
    alterparam vdd=1.62
    reset
    op
    let low_final_v = v(out)
    let low_bias_ua = i(vmonitor)*1e6
    let low_ok = low_final_v ge out_low and low_final_v le out_high
    let low_ok = low_ok and low_bias_ua ge bias_low and low_bias_ua le bias_high
    let low_ok = low_ok and v(xdut.vcore) ge vcore_low and v(xdut.vcore) le vcore_high
    set reference = "$&low_final_v"
    if low_ok eq 0
      set live = 0
    end
    echo "case low_supply: final out $reference V"
    alter @venable[pwl] = [ 0 0 100e-6 0 100.1e-6 1.62 ]
  end
  tran 0.2u $stop

  * settling and overshoot after en rises
  let window = time ge $restart and time le $window_end
  let outside = abs(v(out) - $reference) gt 0.01*$reference
  let last_outside = vecmax(outside*window*time)
  if last_outside lt $restart
    let last_outside = $restart
  end
  let settle = (last_outside - $restart)*1e6
  let peak = vecmax(v(out)*window)
  let overshoot = (peak - $reference)/$reference*100
  if overshoot lt 0
    let overshoot = 0
  end
  echo "case $case: settles in $&settle us, overshoot $&overshoot %"
  if settle gt $settle_worst
    set settle_worst = "$&settle"
  end
  if overshoot gt $overshoot_worst
    set overshoot_worst = "$&overshoot"
  end

  * standby current and out with en low, and out falling after en drops
  * A trace that never falls below 80 mV reads as the whole 100 us left in the run.
  if $index eq 1
    meas tran standby_supply avg i(vdd) from=50u to=100u
    meas tran out_before find v(out) at=100u
    meas tran out_after find v(out) at=800u
    let standby_na = -standby_supply*1e9
    let after = time ge 700.1e-6
    let below = v(out) lt 0.08
    let first_below = vecmin(after*below*time + (1 - after*below)*800e-6)
    let fall_us = (first_below - 700.1e-6)*1e6
    let out_level = abs(out_before)
    if abs(out_after) gt out_level
      let out_level = abs(out_after)
    end
    let standby_out_mv = out_level*1e3
    set standby = "$&standby_na"
    set fall = "$&fall_us"
    set standby_out = "$&standby_out_mv"
    echo "case standby: $standby nA with en low, out with en low $standby_out mV, below 80 mV $fall us after en drops"
  end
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

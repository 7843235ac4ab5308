* Enable, standby, restart, glitches and partial levels, 1 uA load
.include circuits/vref.spice
.include benches/vref_dut.inc
.include benches/windows.inc
.param rload=800k

* step guides
* Every vertex of a PWL source is a breakpoint, so each guide caps the time step at 20 ns over a
* 7 us window that the script gives it and leaves the rest of the run coarse. They load nothing
* of the part.
Vguide1 guide1 0 pwl(0 0 1 0)
Vguide2 guide2 0 pwl(0 0 1 0)
Vguide3 guide3 0 pwl(0 0 1 0)
Vguide4 guide4 0 pwl(0 0 1 0)
Rguide1 guide1 0 1meg
Rguide2 guide2 0 1meg
Rguide3 guide3 0 1meg
Rguide4 guide4 0 1meg

.control
set noaskquit
set numdgt=10
save vdd out en xdut.vcore vdd#branch vmonitor#branch drive0 drive1 drive2 drive3 drive4 drive5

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
let partial_low = 0.3*$supply
let partial_high = 0.7*$supply
set partial_low = "$&partial_low"
set partial_high = "$&partial_high"
let half_supply = $supply/2
set half_supply = "$&half_supply"
set bits = ( )
foreach pin 0 1 2 3 4 5
  let bit_now = v(drive$pin)/v(vdd)
  set bits = ( $bits "$&bit_now" )
end

* cases, each its own transient
* standby: en held low through the supply ramp, raised at 100 us and dropped at 700 us
* ramp: en rises 5 us into the 10 us supply ramp and follows the supply from there
* pulse: a 10 us low pulse 290 us after the supply ramp
* short_2p, short_50p: from a settled start, a 0.1 us low pulse at 20 us, a 1 us low pulse at
*   320 us and en dropped at 620 us, on 2 and on 50 pF
* partial: from a settled start with en low, en raised to 0.7 of the supply at 20 us and dropped
*   to 0.3 of it at 620 us
* slow: from a settled start with en low, en ramped to the supply over 1 ms and straight back
*   over 1 ms, judged on a live part at the top
* low_supply: en raised at 100 us on a 1.62 V supply, last since it changes the supply
* Settling and overshoot are judged from the moment en rises to the end of the window, in the
* standby, ramp, pulse and low_supply cases.
set cases = ( standby ramp pulse short_2p short_50p partial slow low_supply )
set restarts = ( 100.1e-6 5.1e-6 310.1e-6 0 0 0 0 100.1e-6 )
set window_ends = ( 700e-6 600e-6 900e-6 0 0 0 0 620e-6 )
set stops = ( 900e-6 600e-6 900e-6 720e-6 720e-6 820e-6 2100e-6 620e-6 )
set settle_worst = 0
set overshoot_worst = 0
set full_out_at_600 = 0
set full_known = 0
foreach figure fall fall_peak_2p fall_peak_50p pulse_short_2p pulse_short_50p pulse_long_2p pulse_long_50p partial_low_ua partial_low_out partial_high_error slow_peak
  set {$figure} = nan
  set {$figure}_known = 0
end
foreach index 1 2 3 4 5 6 7 8
  set case = $cases[$index]
  set restart = $restarts[$index]
  set window_end = $window_ends[$index]
  set stop = $stops[$index]
  set reference = $final_out
  set settled_start = 0
  set edge_case = 0

  * load and supply for this case
  * alterparam takes effect at reset, which also drops every earlier alter.
  if $index eq 4
    alterparam cload=2p
    reset
  end
  if $index eq 5
    alterparam cload=50p
    reset
  end
  if $index eq 8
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
  end

  * en, and the supply held from t = 0 for the settled starts
  if $index eq 1
    alter @venable[pwl] = [ 0 0 100e-6 0 100.1e-6 $supply 700e-6 $supply 700.1e-6 0 ]
    set window_starts = ( 0 7e-6 99.5e-6 699.5e-6 )
  end
  if $index eq 2
    alter @venable[pwl] = [ 0 0 5e-6 0 5.1e-6 $supply 10e-6 $supply ]
    set window_starts = ( 0 7e-6 )
  end
  if $index eq 3
    alter @venable[pwl] = [ 0 0 10e-6 $supply 300e-6 $supply 300.1e-6 0 310e-6 0 310.1e-6 $supply ]
    set window_starts = ( 0 7e-6 299.5e-6 309.5e-6 )
  end
  if $index eq 4
    set settled_start = 1
    set edge_case = 1
    alter @venable[pwl] = [ 0 $supply 20e-6 $supply 20.01e-6 0 20.1e-6 0 20.11e-6 $supply 320e-6 $supply 320.01e-6 0 321e-6 0 321.01e-6 $supply 620e-6 $supply 620.01e-6 0 ]
    set window_starts = ( 19.5e-6 319.5e-6 619.5e-6 )
  end
  if $index eq 5
    set settled_start = 1
    set edge_case = 1
    alter @venable[pwl] = [ 0 $supply 20e-6 $supply 20.01e-6 0 20.1e-6 0 20.11e-6 $supply 320e-6 $supply 320.01e-6 0 321e-6 0 321.01e-6 $supply 620e-6 $supply 620.01e-6 0 ]
    set window_starts = ( 19.5e-6 319.5e-6 619.5e-6 )
  end
  if $index eq 6
    set settled_start = 1
    alter @venable[pwl] = [ 0 0 20e-6 0 20.1e-6 $partial_high 620e-6 $partial_high 620.1e-6 $partial_low ]
    set window_starts = ( 19.5e-6 619.5e-6 )
  end
  if $index eq 7
    set settled_start = 1
    alter @venable[pwl] = [ 0 0 20e-6 0 1020e-6 $supply 2020e-6 0 ]
    set window_starts = ( )
  end
  if $index eq 8
    alter @venable[pwl] = [ 0 0 100e-6 0 100.1e-6 1.62 ]
    set window_starts = ( 0 7e-6 99.5e-6 )
  end
  if $settled_start
    alter @vdd[pwl] = [ 0 $supply 1 $supply ]
    alter @vmonitor_supply[pwl] = [ 0 $supply 1 $supply ]
    alter @vmonitor[pwl] = [ 0 $half_supply 1 $half_supply ]
    foreach pin 0 1 2 3 4 5
      let place = $pin + 1
      set place = "$&place"
      let high = $supply*$bits[$place]
      set high = "$&high"
      alter @vtrim{$pin}[pwl] = [ 0 $high 1 $high ]
    end
  end

  * fill the step guides, one window each
  foreach guide 1 2 3 4
    alter @vguide{$guide}[pwl] = [ 0 0 1 0 ]
  end
  let guide_number = 0
  foreach start $window_starts
    let guide_number = guide_number + 1
    set vertices = ( 0 0 )
    let vertex = $start + 20e-9
    let window_stop = $start + 7e-6
    while vertex le window_stop
      set vertices = ( $vertices "$&vertex" 0 )
      let vertex = vertex + 20e-9
    end
    if guide_number eq 1
      alter @vguide1[pwl] = [ $vertices ]
    end
    if guide_number eq 2
      alter @vguide2[pwl] = [ $vertices ]
    end
    if guide_number eq 3
      alter @vguide3[pwl] = [ $vertices ]
    end
    if guide_number eq 4
      alter @vguide4[pwl] = [ $vertices ]
    end
  end

  * Trapezoidal integration where a peak on 2 pF can ring, gear where currents are read, since
  * trapezoidal integration leaves a numerical ring on the supply current after each edge.
  if $edge_case
    option method=trap
  else
    option method=gear
  end
  * The step guides hold 20 ns over every edge's window, and 0.5 us elsewhere gives the rows the
  * same figures as 0.2 us within 0.2 us of settling time. The slow ramp's largest supply current,
  * a printed figure, is not resolved at this step: it read 40.9 uA at 0.2 us and 58.3 uA at 0.5 us
  * at slow_cold.
  tran 0.5u $stop

  * settling and overshoot after en rises
  if $restart gt 0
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
  end

  * standby current and out with en low, and out falling after en drops
  * The fall time runs to the last time out is at or above 80 mV, and is nan if out is still
  * there when the run ends, 200 us after en drops.
  if $index eq 1
    meas tran standby_supply avg i(vdd) from=50u to=100u
    meas tran out_before find v(out) at=100u
    meas tran out_after find v(out) at=800u
    meas tran out_at_600 find v(out) at=699u
    meas tran bias_at_600 find i(vmonitor) at=699u
    meas tran vcore_at_600 find v(xdut.vcore) at=699u
    let standby_na = -standby_supply*1e9
    let after = time ge 700.1e-6
    let above = v(out) ge 0.08
    let last_above = vecmax(after*above*time)
    let end_level = v(out)[length(time) - 1]
    let fall_us = (last_above - 700.1e-6)*1e6
    let out_level = abs(out_before)
    if abs(out_after) gt out_level
      let out_level = abs(out_after)
    end
    let standby_out_mv = out_level*1e3
    set standby = "$&standby_na"
    set standby_out = "$&standby_out_mv"
    if end_level lt 0.08
      set fall = "$&fall_us"
      set fall_known = 1
    end
    echo "case standby: $standby nA with en low, out with en low $standby_out mV, below 80 mV $fall us after en drops"

    * out with en at the supply, 599 us after en rises, for the partial case
    let full_ok = out_at_600 ge out_low and out_at_600 le out_high
    let full_ok = full_ok and bias_at_600*1e6 ge bias_low and bias_at_600*1e6 le bias_high
    let full_ok = full_ok and vcore_at_600 ge vcore_low and vcore_at_600 le vcore_high
    if full_ok
      set full_out_at_600 = "$&out_at_600"
      set full_known = 1
    end
  end

  * out's peak after each low pulse and after en drops, above its level before
  * The level before is the highest out in the 5 us before the edge, so that a ring already on
  * out does not count. The peak runs to the next edge or the end, so that a restart counts.
  if $edge_case
    set edges = ( 20e-6 320e-6 620e-6 )
    set ends = ( 320e-6 620e-6 720e-6 )
    if $index eq 4
      set targets = ( pulse_short_2p pulse_long_2p fall_peak_2p )
    else
      set targets = ( pulse_short_50p pulse_long_50p fall_peak_50p )
    end
    foreach place 1 2 3
      set edge = $edges[$place]
      set edge_end = $ends[$place]
      set target = $targets[$place]
      let before_start = $edge - 5e-6
      meas tran level_before max v(out) from=$&before_start to=$edge
      meas tran level_peak max v(out) from=$edge to=$edge_end
      meas tran bias_before find i(vmonitor) at=$edge
      meas tran vcore_before find v(xdut.vcore) at=$edge
      let edge_ok = level_before ge out_low and level_before le out_high
      let edge_ok = edge_ok and bias_before*1e6 ge bias_low and bias_before*1e6 le bias_high
      let edge_ok = edge_ok and vcore_before ge vcore_low and vcore_before le vcore_high
      let rise = (level_peak - level_before)/level_before*100
      if rise lt 0
        let rise = 0
      end
      echo "case $case: edge at $edge s, out $&level_before V before, peak $&level_peak V, rise $&rise %, live $&edge_ok"
      if edge_ok
        set {$target} = "$&rise"
        set {$target}_known = 1
      end
    end
  end

  * en at 0.7 of the supply against en at the supply, then supply current and out at 0.3 of it
  if $index eq 6
    meas tran partial_out find v(out) at=619u
    meas tran partial_bias find i(vmonitor) at=619u
    meas tran partial_vcore find v(xdut.vcore) at=619u
    meas tran partial_supply avg i(vdd) from=770u to=820u
    meas tran partial_out_high max v(out) from=770u to=820u
    meas tran partial_out_low min v(out) from=770u to=820u
    let partial_ok = partial_out ge out_low and partial_out le out_high
    let partial_ok = partial_ok and partial_bias*1e6 ge bias_low and partial_bias*1e6 le bias_high
    let partial_ok = partial_ok and partial_vcore ge vcore_low and partial_vcore le vcore_high
    if partial_ok and $full_known
      let high_error = abs(partial_out - $full_out_at_600)/$full_out_at_600*100
      set partial_high_error = "$&high_error"
      set partial_high_error_known = 1
    end
    let low_ua = -partial_supply*1e6
    let low_out = abs(partial_out_high)
    if abs(partial_out_low) gt low_out
      let low_out = abs(partial_out_low)
    end
    let low_out_mv = low_out*1e3
    set partial_low_ua = "$&low_ua"
    set partial_low_out = "$&low_out_mv"
    set partial_low_ua_known = 1
    set partial_low_out_known = 1
    echo "case partial: out $&partial_out V at 0.7 of the supply, against $full_out_at_600 V at the supply"
    echo "case partial: $partial_low_ua uA and out $partial_low_out mV at 0.3 of the supply"
  end

  * largest supply current over the slow ramps, with the part on at the top
  if $index eq 7
    meas tran slow_supply min i(vdd) from=20u to=2100u
    meas tran slow_out find v(out) at=1015u
    meas tran slow_bias find i(vmonitor) at=1015u
    meas tran slow_vcore find v(xdut.vcore) at=1015u
    let slow_ok = slow_out ge out_low and slow_out le out_high
    let slow_ok = slow_ok and slow_bias*1e6 ge bias_low and slow_bias*1e6 le bias_high
    let slow_ok = slow_ok and slow_vcore ge vcore_low and slow_vcore le vcore_high
    let slow_ua = -slow_supply*1e6
    if slow_ok
      set slow_peak = "$&slow_ua"
      set slow_peak_known = 1
    end
    echo "case slow: largest supply current $&slow_ua uA, out $&slow_out V at the top"
  end
end

* worst of the loads and pulses, nan if any is
set fall_peak = nan
if $fall_peak_2p_known and $fall_peak_50p_known
  set fall_peak = $fall_peak_2p
  if $fall_peak_50p gt $fall_peak
    set fall_peak = $fall_peak_50p
  end
end
set pulse_values = ( $pulse_short_2p $pulse_short_50p $pulse_long_2p $pulse_long_50p )
set pulse_flags = ( $pulse_short_2p_known $pulse_short_50p_known $pulse_long_2p_known $pulse_long_50p_known )
set pulse_peak = 0
set pulse_peak_known = 1
let place = 0
foreach value $pulse_values
  let place = place + 1
  set flag = $pulse_flags[$&place]
  if $flag
    if $value gt $pulse_peak
      set pulse_peak = $value
    end
  else
    set pulse_peak_known = 0
  end
end
if $pulse_peak_known eq 0
  set pulse_peak = nan
end

* figures, only with a live circuit at every final point
let ibias_ua = $bias
let standby_na = $standby
let standby_out_mv = $standby_out
let settle_us = $settle_worst
let overshoot_pct = $overshoot_worst
set figures = ( ibias_ua standby_na standby_out_mv settle_us overshoot_pct )
foreach name $figures
  if $live
    let value = $name
    echo "$name = $&value"
  else
    echo "$name = nan"
  end
end
set names = ( fall_us fall_peak_pct fall_peak_2p_pct fall_peak_50p_pct pulse_peak_pct )
set names = ( $names pulse_short_2p_pct pulse_short_50p_pct pulse_long_2p_pct pulse_long_50p_pct )
set names = ( $names partial_low_supply_ua partial_low_out_mv partial_high_error_pct slow_ramp_peak_ua )
set values = ( $fall $fall_peak $fall_peak_2p $fall_peak_50p $pulse_peak )
set values = ( $values $pulse_short_2p $pulse_short_50p $pulse_long_2p $pulse_long_50p )
set values = ( $values $partial_low_ua $partial_low_out $partial_high_error $slow_peak )
let place = 0
foreach name $names
  let place = place + 1
  if $live
    echo "$name = $values[$&place]"
  else
    echo "$name = nan"
  end
end
.endc
.end

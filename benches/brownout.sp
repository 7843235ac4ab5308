* Brown-out and output short from a settled start, 1 uA load on 50 pF
.include circuits/vref.spice
.include benches/vref_dut.inc
.include benches/windows.inc
.param rload=800k

* output short, a bench switch of 10 Ohm outside the IP
Vshort short_gate 0 dc 0 pwl(0 0 1 0)
Sshort out 0 short_gate 0 short_switch
.model short_switch sw vt=0.5 vh=0.2 ron=10 roff=1e12

.control
set noaskquit

* corner supply and trim levels
op
let supply_now = v(vdd)
set supply = "$&supply_now"
set bits = ( )
foreach pin 0 1 2 3 4 5
  let bit_now = v(drive$pin)/v(vdd)
  set bits = ( $bits "$&bit_now" )
end

* event timing, in seconds
* Every case starts 20 us after a settled start and ends once the supply is back or the short
* is released, and 800 us are left after that for the recovery. The event and the climb back
* run as their own transient with the step capped at 20 ns, and the whole run again at the coarse
* step gives the rest. A dip to 0.9 V or less restarts the part, whose climb back takes up to about
* 250 us at slow_cold; a 1.2 V dip keeps the bias and recovers within about 60 us, the short
* within about 180 us. A window that ends before the climb is over fails the hand-over check below.
set dip_end = 90e-6
set short_end = 71e-6
set climbs = ( 300e-6 300e-6 300e-6 300e-6 150e-6 250e-6 )
set stop = 900e-6

* keep only the vectors that the figures read
save out vdd xdut.vcore vmonitor#branch

* monitor supplies held at the corner value
alter @vmonitor_supply[pwl] = [ 0 $supply 1 $supply ]
let half_supply = $supply/2
set half_supply = "$&half_supply"
alter @vmonitor[pwl] = [ 0 $half_supply 1 $half_supply ]

* cases, each its own transient
set cases = ( dip_0v dip_0v3 dip_0v5 dip_0v9 dip_1v2 short )
set lows = ( 0 0.3 0.5 0.9 1.2 $supply )
set overshoot_worst = 0
set recover_worst = 0
set undershoot_worst = 0
set live = 1
foreach index 1 2 3 4 5 6
  set case = $cases[$index]
  set low = $lows[$index]
  set climb = $climbs[$index]

  * supply, trim pins and short for this case
  * The trim pins and en follow the supply, as they would from logic on the same rail.
  if $index eq 6
    set event_end = $short_end
    alter @vshort[pwl] = [ 0 0 20e-6 0 21e-6 $supply 70e-6 $supply 71e-6 0 ]
  else
    set event_end = $dip_end
    alter @vshort[pwl] = [ 0 0 1 0 ]
  end
  alter @vdd[pwl] = [ 0 $supply 20e-6 $supply 30e-6 $low 80e-6 $low 90e-6 $supply ]
  foreach pin 0 1 2 3 4 5
    let place = $pin + 1
    set place = "$&place"
    let high = $supply*$bits[$place]
    let dip = $low*$bits[$place]
    set high = "$&high"
    set dip = "$&dip"
    alter @vtrim{$pin}[pwl] = [ 0 $high 20e-6 $high 30e-6 $dip 80e-6 $dip 90e-6 $high ]
  end
  alter @venable[pwl] = [ 0 $supply 20e-6 $supply 30e-6 $low 80e-6 $low 90e-6 $supply ]
  echo "case $case: supply at $low V during the event, which ends at $event_end s"

  * final value from a separately solved operating point
  op
  let final_v = v(out)
  let final_bias_ua = i(vmonitor)*1e6
  let final_ok = final_v ge out_low and final_v le out_high
  let final_ok = final_ok and final_bias_ua ge bias_low and final_bias_ua le bias_high
  let final_ok = final_ok and v(xdut.vcore) ge vcore_low and v(xdut.vcore) le vcore_high
  set final_out = "$&final_v"
  set case_live = "$&final_ok"
  if $case_live eq 0
    set live = 0
  end
  echo "case $case: final out $final_out V, bias $&final_bias_ua uA, live $case_live"

  * event and climb back, step capped at 20 ns
  * Trapezoidal, because gear damps a ring; before its gate was damped, the output stage rang near
  * 0.6 MHz here at slow_cold. The peak is taken from the start of the run, so that a rise on the
  * supply's return edge counts.
  let window_end = $event_end + $climb
  set window_end = "$&window_end"
  option method=trap
  tran 20n $window_end 0 20n
  let peak = vecmax(v(out))
  let outside = abs(v(out) - $final_out) gt 0.01*$final_out
  let last_outside = vecmax(outside*time)
  let after = time ge $event_end
  let low_after = vecmin(v(out)*after + (1 - after)*$final_out)
  let handover = v(out)[length(time) - 1]
  set peak_event = "$&peak"
  set outside_event = "$&last_outside"
  set low_event = "$&low_after"
  set handover_event = "$&handover"
  destroy all

  * long recovery at the coarse step, read only after the capped window
  option method=gear
  tran 0.2u $stop
  let late = time gt $window_end
  let peak = vecmax(v(out)*late + (1 - late)*$final_out)
  let outside = abs(v(out) - $final_out) gt 0.01*$final_out
  let last_outside = vecmax(outside*late*time)
  let low_after = vecmin(v(out)*late + (1 - late)*$final_out)
  let handover = v(out)[length(time) - mean(late)*length(time)]
  set peak_late = "$&peak"
  set outside_late = "$&last_outside"
  set low_late = "$&low_after"
  set handover_late = "$&handover"

  * both runs must agree where the coarse one takes over
  * A capped window too short for the climb back leaves a ring that the coarse step damps.
  let handover_gap = abs($handover_late - $handover_event)/$final_out*100
  if handover_gap gt 0.1
    set case_live = 0
    set live = 0
  end

  * largest overshoot above the final value, at least the final value so that no overshoot prints zero
  let peak = $peak_event
  if $peak_late gt peak
    let peak = $peak_late
  end
  if peak lt $final_out
    let peak = $final_out
  end
  let overshoot = (peak - $final_out)/$final_out*100

  * last time outside 1% of the final value, after the event
  let last_outside = $outside_event
  if $outside_late gt last_outside
    let last_outside = $outside_late
  end
  if last_outside lt $event_end
    let last_outside = $event_end
  end
  let recover = (last_outside - $event_end)*1e6

  * largest undershoot once the supply is back or the short released
  let low_after = $low_event
  if $low_late lt low_after
    let low_after = $low_late
  end
  let undershoot = ($final_out - low_after)/$final_out*100
  if undershoot lt 0
    let undershoot = 0
  end
  echo "case $case: peak $&peak V, overshoot $&overshoot %, recovery $&recover us, undershoot $&undershoot %, hand-over gap $&handover_gap %"

  * case figures, only with a live circuit at the final point
  if $case_live
    echo "{$case}_overshoot_pct = $&overshoot"
    echo "{$case}_recover_us = $&recover"
    echo "{$case}_undershoot_pct = $&undershoot"
  else
    echo "{$case}_overshoot_pct = nan"
    echo "{$case}_recover_us = nan"
    echo "{$case}_undershoot_pct = nan"
  end

  * worst over the cases
  if overshoot gt $overshoot_worst
    set overshoot_worst = "$&overshoot"
  end
  if recover gt $recover_worst
    set recover_worst = "$&recover"
  end
  if undershoot gt $undershoot_worst
    set undershoot_worst = "$&undershoot"
  end

  * free the case's runs
  destroy all
end

* worst figures, only with a live circuit at every final point
if $live
  echo "overshoot_pct = $overshoot_worst"
  echo "recover_us = $recover_worst"
  echo "undershoot_pct = $undershoot_worst"
else
  echo "overshoot_pct = nan"
  echo "recover_us = nan"
  echo "undershoot_pct = nan"
end
.endc
.end

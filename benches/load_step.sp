* Ring on out after a DC load step, code 32
.include circuits/vref.spice
.include benches/vref_dut.inc
.include benches/windows.inc

* load step, a bench current source
Istep out 0 dc 0 pwl(0 0 1 0)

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

* hold every source at its settled level, so that each transient starts from the operating point
alter @vdd[pwl] = [ 0 $supply 1 $supply ]
alter @venable[pwl] = [ 0 $supply 1 $supply ]
alter @vmonitor_supply[pwl] = [ 0 $supply 1 $supply ]
let half_supply = $supply/2
set half_supply = "$&half_supply"
alter @vmonitor[pwl] = [ 0 $half_supply 1 $half_supply ]
foreach pin 0 1 2 3 4 5
  let place = $pin + 1
  set place = "$&place"
  let high = $supply*$bits[$place]
  set high = "$&high"
  alter @vtrim{$pin}[pwl] = [ 0 $high 1 $high ]
end

* step timing, in seconds
* The step rises in 20 ns at 10 us, and the ring is read from 100 us after it for 20 us, over
* at least 13 periods of the slowest ring. The whole run is capped at 40 ns, eight points a
* period at 2.5 MHz, and integrated by trapezoids, since gear damps a ring numerically.
set step_at = 10e-6
set step_top = 10.02e-6
set window_from = 110e-6
set stop = 130e-6
option method=trap

* cases, each its own transient
set ring_worst = 0
set live = 1
foreach capacitance 2p 10p 50p
  foreach load 1u 5u
    alter cload = $capacitance
    alter @istep[pwl] = [ 0 0 $step_at 0 $step_top $load ]
    destroy all
    tran 20n $stop 0 40n

    * peak to peak over the window
    let inside_window = time ge $window_from
    let high = vecmax(v(out) - 10*(1 - inside_window))
    let low = vecmin(v(out) + 10*(1 - inside_window))
    let ring = (high - low)*1e3

    * live circuit at the end of the run, out taken at the middle of its ring
    let last = length(time) - 1
    let bias_end = i(vmonitor)[last]*1e6
    let out_middle = (high + low)/2
    let vcore_end = v(xdut.vcore)[last]
    let case_live = bias_end ge bias_low and bias_end le bias_high
    let case_live = case_live and out_middle ge out_low and out_middle le out_high
    let case_live = case_live and vcore_end ge vcore_low and vcore_end le vcore_high
    echo "case $capacitance $load: ring $&ring mV peak to peak about $&out_middle V, bias $&bias_end uA"
    if case_live
      echo "ring_{$capacitance}_{$load}_mv = $&ring"
      if ring gt $ring_worst
        set ring_worst = "$&ring"
      end
    else
      echo "ring_{$capacitance}_{$load}_mv = nan"
      set live = 0
    end
  end
end

* worst case, only with a live circuit in every case
if $live
  echo "ring_mv = $ring_worst"
else
  echo "ring_mv = nan"
end
.endc
.end

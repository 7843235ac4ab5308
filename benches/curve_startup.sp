* Output and bias copy after a 10 us supply ramp, 1 uA load on 50 pF
.include circuits/vref.spice
.include benches/vref_dut.inc
.include benches/windows.inc
.param rload=800k

.control
set noaskquit
set wr_singlescale
set wr_vecnames
option method=gear

* keep only the curve's nodes
save vdd out vmonitor#branch xdut.vcore

* final values from a separately settled operating point
op
let final_v = v(out)
let final_bias_ua = i(vmonitor)*1e6
let final_ok = final_v ge out_low and final_v le out_high
let final_ok = final_ok and final_bias_ua ge bias_low and final_bias_ua le bias_high
let final_ok = final_ok and v(xdut.vcore) ge vcore_low and v(xdut.vcore) le vcore_high
set final_out = "$&final_v"
set final_bias = "$&final_bias_ua"
set live = "$&final_ok"

* ramp and the first 400 us
tran 0.2u 400u
let supply_v = v(vdd)
let out_v = v(out)
let bias_ua = i(vmonitor)*1e6
wrdata curve_startup.txt supply_v out_v bias_ua

* last time outside 1% of each final value
let outside = abs(out_v - $final_out) gt 0.01*abs($final_out)
let settle_us = vecmax(outside*time)*1e6
let bias_outside = abs(bias_ua - $final_bias) gt 0.01*abs($final_bias)
let bias_settle_us = vecmax(bias_outside*time)*1e6
let out_end_v = out_v[length(out_v) - 1]

* figures, only with a live circuit at the final point
let ibias_ua = $final_bias
let vout_final_v = $final_out
let live = $live
let dead = 1 - live
foreach name ibias_ua vout_final_v out_end_v settle_us bias_settle_us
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

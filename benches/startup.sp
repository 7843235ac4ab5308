* Start-up from a 10 us supply ramp, 1 uA load on 50 pF
.include circuits/vref.spice
.include benches/vref_dut.inc
.include benches/windows.inc
.param rload=800k

.control
set noaskquit
option method=gear

* final values from a separately settled operating point
op
let final_v = v(out)
let final_bias_ua = i(vmonitor)*1e6
let final_ok = final_v ge out_low and final_v le out_high
let final_ok = final_ok and final_bias_ua ge bias_low and final_bias_ua le bias_high
let final_ok = final_ok and v(xdut.vcore) ge vcore_low and v(xdut.vcore) le vcore_high
set final_out = "$&final_v"
set final_bias = "$&final_bias_ua"

* start-up block at rest
let kick_now = v(xdut.xstartup.kick)*1e3
let overdrive_now = @m.xdut.xstartup.xminject.msky130_fd_pr__nfet_01v8[vgs]
let overdrive_now = (overdrive_now - @m.xdut.xstartup.xminject.msky130_fd_pr__nfet_01v8[vth])*1e3
let pullup_now = abs(@m.xdut.xstartup.xmlimit1.msky130_fd_pr__pfet_01v8[id])*1e9
set kick = "$&kick_now"
set overdrive = "$&overdrive_now"
set pullup = "$&pullup_now"

* last time outside 1% of each final value
tran 0.2u 1000u
let outside = abs(v(out) - $final_out) gt 0.01*abs($final_out)
let settle_us = vecmax(outside*time)*1e6
let bias_now = i(vmonitor)*1e6
let bias_outside = abs(bias_now - $final_bias) gt 0.01*abs($final_bias)
let bias_settle_us = vecmax(bias_outside*time)*1e6
let ibias_ua = $final_bias
let vout_final_v = $final_out
let kick_mv = $kick
let inject_overdrive_mv = $overdrive
let startup_pullup_na = $pullup

* figures, only with a live circuit at the final point
let live = $&op1.final_ok
let dead = 1 - live
foreach name ibias_ua vout_final_v settle_us bias_settle_us kick_mv inject_overdrive_mv startup_pullup_na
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

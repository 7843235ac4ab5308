* Supply current at the typical code, no DC load
.include circuits/vref.spice
.include benches/vref_dut.inc
.include benches/windows.inc

.control
set noaskquit
option method=gear
tran 0.5u 600u

* average over the last 100 us, after start-up
meas tran supply_avg avg i(vdd) from=500u to=600u
meas tran bias_avg avg i(vmonitor) from=500u to=600u
meas tran vout_end find v(out) at=600u
meas tran vcore_end find v(xdut.vcore) at=600u
let supply_ua = -supply_avg*1e6
let ibias_ua = bias_avg*1e6
let vout_v = vout_end

* figures, only with a live circuit
let live = ibias_ua ge bias_low and ibias_ua le bias_high
let live = live and vout_v ge out_low and vout_v le out_high
let live = live and vcore_end ge vcore_low and vcore_end le vcore_high
let dead = 1 - live
foreach name ibias_ua supply_ua vout_v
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

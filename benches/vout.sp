* Output at the typical code, 1 uA load on 50 pF
.include circuits/vref.spice
.include benches/vref_dut.inc
.include benches/windows.inc
.param rload=800k

.control
set noaskquit
option method=gear
tran 0.5u 600u
meas tran vout_end find v(out) at=600u
meas tran bias_end find i(vmonitor) at=600u
meas tran vcore_end find v(xdut.vcore) at=600u
let vout_v = vout_end
let ibias_ua = bias_end*1e6

* figures, only with a live circuit
let live = ibias_ua ge bias_low and ibias_ua le bias_high
let live = live and vout_v ge out_low and vout_v le out_high
let live = live and vcore_end ge vcore_low and vcore_end le vcore_high
let dead = 1 - live
foreach name ibias_ua vout_v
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

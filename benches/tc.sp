* Box temperature coefficient at the typical code
.include circuits/vref.spice
.include benches/vref_dut.inc
.include benches/windows.inc
.nodeset v(xdut.pbias)={vdd-0.45} v(xdut.nbias)=0.45

.control
set noaskquit
dc temp -40 85 5
meas dc vout_27 find v(out) at=27
let vout_v = vout_27
let box_ppm = (vecmax(v(out)) - vecmin(v(out)))/vout_27/125*1e6
let bias_min_ua = vecmin(i(vmonitor))*1e6
let bias_max_ua = vecmax(i(vmonitor))*1e6
meas dc bias_27 find i(vmonitor) at=27
let ibias_ua = bias_27*1e6

* figures, only with a live circuit across the sweep
let live = bias_min_ua ge bias_low and bias_max_ua le bias_high
let live = live and vecmin(v(out)) ge out_low and vecmax(v(out)) le out_high
let live = live and vecmin(v(xdut.vcore)) ge vcore_low and vecmax(v(xdut.vcore)) le vcore_high
let dead = 1 - live
foreach name ibias_ua bias_min_ua bias_max_ua vout_v box_ppm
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

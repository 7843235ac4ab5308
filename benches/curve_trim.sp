* Output at every trim code, 27 C and 1.8 V
.include circuits/vref.spice
.include benches/vref_dut.inc
.include benches/windows.inc
.nodeset v(xdut.pbias)={vdd-0.45} v(xdut.nbias)=0.45

.control
set noaskquit
set wr_singlescale
set wr_vecnames

* curve vectors in a plot of their own, the code as its scale
setplot new
set curve = $curplot
let code = vector(64)
let out_v = vector(64)
let bias_ua = vector(64)
let vcore_v = vector(64)
setscale code

* every code at the trim condition
* Every reset restores the corner's temperature, so the trim temperature is set after each one.
alterparam vdd=1.8
set trial = 0
repeat 64
  alterparam code=$trial
  reset
  option temp=27
  op
  let {$curve}.out_v[$trial] = v(out)
  let {$curve}.bias_ua[$trial] = i(vmonitor)*1e6
  let {$curve}.vcore_v[$trial] = v(xdut.vcore)
  let trim_temp_c = v(temperature)
  let trim_vdd_v = v(vdd)
  set trim_temp = "$&trim_temp_c"
  set trim_vdd = "$&trim_vdd_v"
  let next = $trial + 1
  set trial = "$&next"
end
echo "ran $trial codes at $trim_temp C and $trim_vdd V"
setplot $curve
wrdata curve_trim.txt out_v bias_ua vcore_v

* steps between neighbouring codes
let steps_mv = (out_v[1,63] - out_v[0,62])*1e3
let step_mean_pct = ((out_v[63]/out_v[0])^(1/63) - 1)*100

* live circuit at every code, out referred to the typical code
let typical = out_v*(1 - 0.0047*(code - 32))
let live = vecmin(bias_ua) ge bias_low and vecmax(bias_ua) le bias_high
let live = live and vecmin(typical) ge out_low and vecmax(typical) le out_high
let live = live and vecmin(vcore_v) ge vcore_low and vecmax(vcore_v) le vcore_high

* figures, only with a live circuit at every code
let ibias_ua = bias_ua[32]
let trim_temp_c = $trim_temp
let trim_vdd_v = $trim_vdd
let vout_code0_v = out_v[0]
let vout_code32_v = out_v[32]
let vout_code63_v = out_v[63]
let step_min_mv = vecmin(steps_mv)
let step_max_mv = vecmax(steps_mv)
let dead = 1 - live
foreach name ibias_ua trim_temp_c trim_vdd_v vout_code0_v vout_code32_v vout_code63_v step_mean_pct step_min_mv step_max_mv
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

* Output noise density at the trimmed code, 100 Hz to 100 kHz, 50 pF
.include circuits/vref.spice
.include benches/vref_dut.inc
.include benches/windows.inc
.nodeset v(xdut.pbias)={vdd-0.45} v(xdut.nbias)=0.45

.control
set noaskquit
set wr_singlescale
set wr_vecnames

* corner conditions, kept for after the trim
op
let corner_temp = v(temperature)
let corner_vdd = v(vdd)
set corner_temp = "$&corner_temp"
set corner_vdd = "$&corner_vdd"

* trim condition
* Every reset restores the corner's temperature, so the trim temperature is set after each one.
alterparam vdd=1.8
reset
option temp=27

* successive approximation, the output rises with the code
set code = 0
foreach bit 32 16 8 4 2 1
  let trial = $code + $bit
  set trial = "$&trial"
  alterparam code=$trial
  reset
  option temp=27
  op
  let low = v(out) lt 0.8
  if low
    set code = "$trial"
  end
end

* keep the neighbour that lands closer to 0.8 V
alterparam code=$code
reset
option temp=27
op
let below = 0.8 - v(out)
set below = "$&below"
let next = $code + 1
if next lt 64
  set next = "$&next"
  alterparam code=$next
  reset
  option temp=27
  op
  let above = v(out) - 0.8
  if above lt $below
    set code = "$next"
  end
end

* trim point at the chosen code
alterparam code=$code
reset
option temp=27
op
let trim_temp_c = v(temperature)
let trim_vdd_v = v(vdd)
set trim_temp = "$&trim_temp_c"
set trim_vdd = "$&trim_vdd_v"

* operating point at the corner, at its own code
alterparam vdd=$corner_vdd
reset
option temp=$corner_temp
op
let live = i(vmonitor)*1e6 ge bias_low and i(vmonitor)*1e6 le bias_high
let live = live and v(out) ge out_low and v(out) le out_high
let live = live and v(xdut.vcore) ge vcore_low and v(xdut.vcore) le vcore_high
set live = "$&live"
let ibias_ua = i(vmonitor)*1e6
let vout_v = v(out)
set bias = "$&ibias_ua"
set vout = "$&vout_v"

* density and its integral, at the noise bench's resolution
noise v(out) vdd dec 20 100 100k 1
let vn_uvrms = onoise_total*1e6
set total = "$&vn_uvrms"
* the spectrum is the plot made just before the integrated one
setplot previous
let density_v_per_rthz = onoise_spectrum
wrdata curve_noise.txt density_v_per_rthz

* density at each decade, 20 points a decade from 100 Hz
let vn_100_nv = onoise_spectrum[0]*1e9
let vn_1k_nv = onoise_spectrum[20]*1e9
let vn_10k_nv = onoise_spectrum[40]*1e9
let vn_100k_nv = onoise_spectrum[60]*1e9

* figures, only with a live circuit
let ibias_ua = $bias
let vout_v = $vout
let trim_code = $code
let trim_temp_c = $trim_temp
let trim_vdd_v = $trim_vdd
let vn_uvrms = $total
let live = $live
let dead = 1 - live
foreach name ibias_ua trim_code trim_temp_c trim_vdd_v vout_v vn_uvrms vn_100_nv vn_1k_nv vn_10k_nv vn_100k_nv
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

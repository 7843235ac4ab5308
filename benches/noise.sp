* Output noise at the trimmed code, 100 Hz to 100 kHz, 50 pF
.include circuits/vref.spice
.include benches/vref_dut.inc
.nodeset v(xdut.pbias)={vdd-0.45} v(xdut.nbias)=0.45

.control
set noaskquit

* corner conditions, kept for after the trim
op
let corner_temp = v(temperature)
let corner_vdd = v(vdd)
set corner_temp = "$&corner_temp"
set corner_vdd = "$&corner_vdd"

* trim condition
option temp=27
alterparam vdd=1.8
reset

* successive approximation, the output rises with the code
set code = 0
foreach bit 32 16 8 4 2 1
  let trial = $code + $bit
  set trial = "$&trial"
  alterparam code=$trial
  reset
  op
  let low = v(out) lt 0.8
  if low
    set code = "$trial"
  end
end

* keep the neighbour that lands closer to 0.8 V
alterparam code=$code
reset
op
let below = 0.8 - v(out)
set below = "$&below"
let next = $code + 1
if next lt 64
  set next = "$&next"
  alterparam code=$next
  reset
  op
  let above = v(out) - 0.8
  if above lt $below
    set code = "$next"
  end
end
alterparam code=$code

* measure at the corner, at its own code
option temp=$corner_temp
alterparam vdd=$corner_vdd
reset
op
let ibias_ua = i(vmonitor)*1e6
let vout_v = v(out)
let trim_code = $code
set bias = "$&ibias_ua"
set vout = "$&vout_v"
noise v(out) vdd dec 20 100 100k 1
print all > noise_contributions.txt
let vn_uvrms = onoise_total*1e6
let ibias_ua = $bias
let vout_v = $vout
let trim_code = $code

* figures, only with a live bias
let live = ibias_ua gt 0.125 and ibias_ua lt 0.5
let dead = 1 - live
foreach name ibias_ua trim_code vout_v vn_uvrms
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

* Supply rejection at the trimmed code, 2 pF
.include circuits/vref.spice
.include benches/windows.inc
.param code=32 cload=2p
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)} bit2={floor(code/4)-2*floor(code/8)}
.param bit3={floor(code/8)-2*floor(code/16)} bit4={floor(code/16)-2*floor(code/32)} bit5={floor(code/32)-2*floor(code/64)}
.nodeset v(xdut.pbias)={vdd-0.45} v(xdut.nbias)=0.45

Vdd vdd 0 dc {vdd} ac 1
Xdut vdd 0 en out trim0 trim1 trim2 trim3 trim4 trim5 vref

* trim pins and en from registers on the same supply
* Each pin follows vdd, ripple included, through 1 kOhm, as a register output on the same rail
* would. A clean source there would hide the ripple that the pin inverters pass on.
Etrim0 drive0 0 vdd 0 {bit0}
Etrim1 drive1 0 vdd 0 {bit1}
Etrim2 drive2 0 vdd 0 {bit2}
Etrim3 drive3 0 vdd 0 {bit3}
Etrim4 drive4 0 vdd 0 {bit4}
Etrim5 drive5 0 vdd 0 {bit5}
Rtrim0 drive0 trim0 1k
Rtrim1 drive1 trim1 1k
Rtrim2 drive2 trim2 1k
Rtrim3 drive3 trim3 1k
Rtrim4 drive4 trim4 1k
Rtrim5 drive5 trim5 1k
Eenable enable_drive 0 vdd 0 1
Renable enable_drive en 1k

* load
Cload out 0 {cload}

* bias monitor, a unit mirror outside the IP on its own supply
Vmonitor_supply monitor_supply 0 dc {vdd}
Bmonitor_gate monitor_gate 0 V=v(xdut.pbias)-v(vdd)+v(monitor_supply)
XPmonitor monitor_drain monitor_gate monitor_supply monitor_supply sky130_fd_pr__pfet_01v8_lvt L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vmonitor monitor_drain 0 dc {vdd/2}

* die temperature, for the control scripts
Btemperature temperature 0 V=temper

.control
set noaskquit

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

* measure at the corner, at its own code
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
ac dec 100 10 10meg
meas ac gain_1k find vdb(out) at=1k
meas ac gain_10k find vdb(out) at=10k
let psrr_1k_db = -gain_1k
let psrr_10k_db = -gain_10k
set psrr_1k = "$&psrr_1k_db"
set psrr_10k = "$&psrr_10k_db"

* least rejection over the whole sweep, and where it lies
let psrr_min_db = -vecmax(vdb(out))
let worst = vdb(out) eq vecmax(vdb(out))
let worst_hz = vecmax(worst*frequency)
echo "least rejection $&psrr_min_db dB at $&worst_hz Hz"
set psrr_min = "$&psrr_min_db"

* line sensitivity at 27 C across the supply range
set line_max = 0
set line_min = 10
foreach supply 1.62 1.98
  alterparam vdd=$supply
  reset
  option temp=27
  op
  let vo = v(out)
  if vo gt $line_max
    set line_max = "$&vo"
  end
  if vo lt $line_min
    set line_min = "$&vo"
  end
  let inside = i(vmonitor)*1e6 ge bias_low and i(vmonitor)*1e6 le bias_high
  let inside = inside and vo ge out_low and vo le out_high
  let inside = inside and v(xdut.vcore) ge vcore_low and v(xdut.vcore) le vcore_high
  if inside eq 0
    set live = 0
  end
end
let line_mv_per_v = ($line_max - $line_min)/0.36*1e3

* figures, only with a live circuit
let ibias_ua = $bias
let vout_v = $vout
let trim_code = $code
let trim_temp_c = $trim_temp
let trim_vdd_v = $trim_vdd
let psrr_1k_db = $psrr_1k
let psrr_10k_db = $psrr_10k
let psrr_min_db = $psrr_min
let live = $live
let dead = 1 - live
foreach name ibias_ua trim_code trim_temp_c trim_vdd_v vout_v psrr_1k_db psrr_10k_db psrr_min_db line_mv_per_v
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

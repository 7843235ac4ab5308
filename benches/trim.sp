* Trim at 27 C and 1.8 V, then sweep temperature and supply
.include circuits/vref.spice
.include benches/vref_dut.inc
.include benches/windows.inc
.nodeset v(xdut.pbias)={vdd-0.45} v(xdut.nbias)=0.45

.control
set noaskquit

* untrimmed output at the trim condition
* Every reset restores the corner's temperature, so the trim temperature is set after each one.
alterparam vdd=1.8
alterparam code=32
reset
option temp=27
op
let vout_untrimmed_v = v(out)
let ibias_ua = i(vmonitor)*1e6
let live = ibias_ua ge bias_low and ibias_ua le bias_high
let live = live and v(out) ge out_low and v(out) le out_high
let live = live and v(xdut.vcore) ge vcore_low and v(xdut.vcore) le vcore_high
set untrimmed = "$&vout_untrimmed_v"
set bias = "$&ibias_ua"
set live = "$&live"

* successive approximation, the output rises with the code
* Each trial sets the trim pins' sources to the code's bits at 1.8 V and solves from the last
* point, since a reset per trial doubled the bench's time for the same code.
set code = 0
foreach bit 32 16 8 4 2 1
  let trial = $code + $bit
  set trial = "$&trial"
  foreach pin 0 1 2 3 4 5
    let level = 1.8*(floor($trial/2^$pin) - 2*floor($trial/2^($pin + 1)))
    alter @vtrim{$pin}[dc] = level
  end
  op
  let low = v(out) lt 0.8
  if low
    set code = "$trial"
  end
end

* keep the neighbour that lands closer to 0.8 V
foreach pin 0 1 2 3 4 5
  let level = 1.8*(floor($code/2^$pin) - 2*floor($code/2^($pin + 1)))
  alter @vtrim{$pin}[dc] = level
end
op
let below = 0.8 - v(out)
set below = "$&below"
let next = $code + 1
if next lt 64
  set next = "$&next"
  foreach pin 0 1 2 3 4 5
    let level = 1.8*(floor($next/2^$pin) - 2*floor($next/2^($pin + 1)))
    alter @vtrim{$pin}[dc] = level
  end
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
let vout_trimmed_v = v(out)
set trim_temp = "$&trim_temp_c"
set trim_vdd = "$&trim_vdd_v"
set trimmed = "$&vout_trimmed_v"

* sweep temperature and supply at the trimmed code
* Headroom is read in thermal voltages at each point, and the least reading is kept with its temperature.
set vmax = 0
set vmin = 10
set sink_least = 1e3
set sink_temp = 0
set cascode_least = 1e3
set cascode_temp = 0
set control_least = 1e3
set control_temp = 0
foreach supply 1.62 1.8 1.98
  alterparam vdd=$supply
  reset
  foreach t -40 -15 10 27 50 85
    option temp=$t
    op

    * read the nsum sink and ptop cascode headroom
    * Each reading starts below any limit, so that a net missing from the netlist fails the row
    * instead of leaving the previous reading in place.
    let ut = 8.617333e-5*(v(temperature) + 273.15)
    let sink = -1
    let sink = v(xdut.xcore.nsum)/ut
    if sink lt $sink_least
      set sink_least = "$&sink"
      let point_temp = v(temperature)
      set sink_temp = "$&point_temp"
    end
    foreach feed feed_pa feed_pb feed_pc feed_pd
      let cascode = -1
      let cascode = (v(xdut.xcore.$feed) - v(xdut.xcore.ptop))/ut
      if cascode lt $cascode_least
        set cascode_least = "$&cascode"
        let point_temp = v(temperature)
        set cascode_temp = "$&point_temp"
      end
    end

    * read the XNcontrol headroom from node voltages
    * Node voltages and not device terminals, so that the reading holds on an extracted buffer.
    let control = -1
    let control = (v(xdut.xbuffer.control_cascode) - v(xdut.xbuffer.drive))/ut
    if control lt $control_least
      set control_least = "$&control"
      let point_temp = v(temperature)
      set control_temp = "$&point_temp"
    end

    * read the output and the live windows
    let vo = v(out)
    let ib = i(vmonitor)*1e6
    let inside = ib ge bias_low and ib le bias_high and vo ge out_low and vo le out_high
    let inside = inside and v(xdut.vcore) ge vcore_low and v(xdut.vcore) le vcore_high
    if vo gt $vmax
      set vmax = "$&vo"
    end
    if vo lt $vmin
      set vmin = "$&vo"
    end
    if inside eq 0
      set live = 0
    end
  end
end

* figures, only with a live circuit at every point
let ibias_ua = $bias
let vout_untrimmed_v = $untrimmed
let vout_trimmed_v = $trimmed
let vout_max_v = $vmax
let vout_min_v = $vmin
let trim_code = $code
let trim_temp_c = $trim_temp
let trim_vdd_v = $trim_vdd
let nsum_sink_vds_ut = $sink_least
let nsum_sink_temp_c = $sink_temp
let ptop_cascode_vds_ut = $cascode_least
let ptop_cascode_temp_c = $cascode_temp
let xncontrol_vds_ut = $control_least
let xncontrol_temp_c = $control_temp
let live = $live
let dead = 1 - live
foreach name ibias_ua trim_code trim_temp_c trim_vdd_v vout_untrimmed_v vout_trimmed_v vout_max_v vout_min_v nsum_sink_vds_ut nsum_sink_temp_c ptop_cascode_vds_ut ptop_cascode_temp_c xncontrol_vds_ut xncontrol_temp_c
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

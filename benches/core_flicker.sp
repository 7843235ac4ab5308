* Core flicker noise by device group
* The core bench's circuit, with each group's flicker noise at vcore summed by instance name.
* Instance names exist only in the schematic, so this deck runs on it alone.
.include circuits/vref_enable.spice
.include circuits/vref_bias.spice
.include circuits/vref_startup.spice
.include benches/windows.inc

Vdd vdd 0 {vdd} ac 1
Xenable vdd 0 en on off vref_enable
Xstartup vdd 0 off pbias nbias vref_startup
Xbias vdd 0 on off pbias nbias vref_bias
Xcore vdd 0 pbias nbias rail vcore vref_core
Cfilter vcore 0 75p

* enable, held high from the supply through 1 kOhm
Renable vdd en 1k

* rail held at the trimmed output through the buffer's closed-loop impedance
Vrail rail_source 0 0.8
Rrail rail_source rail 1k

* bias monitor, one unit mirror
XPmon imon pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vmon imon 0 0.9

.control
set noaskquit

* flicker noise at vcore by group, corner temperature
op
let ibias_ua = i(vmon)*1e6
let vcore_v = v(vcore)
noise v(vcore) vdd dec 20 100 100k 1
setplot noise2

* root sum of squares over each group's units
let acc = 0
foreach unit a b c d e
  let acc = acc + onoise_total.m.xcore.xmdiode_{$unit}.msky130_fd_pr__nfet_01v8.1overf^2
end
let fl_diode_uv = sqrt(acc)*1e6
let acc = 0
foreach unit a b c d e f g h i j k l m n
  let acc = acc + onoise_total.m.xcore.xmfollow_{$unit}.msky130_fd_pr__nfet_01v8_lvt.1overf^2
end
let fl_follow_uv = sqrt(acc)*1e6
let acc = 0
foreach unit a b c d e f g h
  let acc = acc + onoise_total.m.xcore.xmsink_n{$unit}.msky130_fd_pr__nfet_01v8.1overf^2
end
let fl_sink_n_uv = sqrt(acc)*1e6
let acc = 0
foreach unit a b c
  let acc = acc + onoise_total.m.xcore.xmsink_p{$unit}.msky130_fd_pr__nfet_01v8.1overf^2
end
let fl_sink_p_uv = sqrt(acc)*1e6
let acc = 0
foreach unit a b
  let acc = acc + onoise_total.m.xcore.xpfeed_n{$unit}.msky130_fd_pr__pfet_01v8_lvt.1overf^2
end
let fl_feed_n_uv = sqrt(acc)*1e6
let acc = 0
foreach unit a b c d
  let acc = acc + onoise_total.m.xcore.xpfeed_p{$unit}.msky130_fd_pr__pfet_01v8_lvt.1overf^2
end
let fl_feed_p_uv = sqrt(acc)*1e6
let acc = 0
foreach unit a b c d
  let acc = acc + onoise_total.m.xcore.xpfollow_{$unit}.msky130_fd_pr__pfet_01v8.1overf^2
end
let fl_pfollow_uv = sqrt(acc)*1e6
let acc = 0
foreach unit a b
  let acc = acc + onoise_total.m.xcore.xpdiode_{$unit}.msky130_fd_pr__pfet_01v8_lvt.1overf^2
end
let fl_pdiode_uv = sqrt(acc)*1e6

* figures, only with a live bias and vcore inside its window
let ok = op1.ibias_ua ge bias_low and op1.ibias_ua le bias_high
let ok = ok and op1.vcore_v ge vcore_low and op1.vcore_v le vcore_high
let dead = 1 - ok
foreach name fl_diode_uv fl_follow_uv fl_sink_n_uv fl_sink_p_uv fl_feed_n_uv fl_feed_p_uv fl_pfollow_uv fl_pdiode_uv
  if ok
    let value = $name
    echo "$name = $&value"
  end
  if dead
    echo "$name = nan"
  end
end
.endc
.end

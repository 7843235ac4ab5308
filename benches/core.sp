* Stacked core record
* The core runs on its own bias and start-up. The 75 pF stands in for the buffer's input filter.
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

* total noise at vcore, corner temperature
op
let ibias_ua = i(vmon)*1e6
let vds_sink_mv = v(xcore.nsum)*1e3
noise v(vcore) vdd dec 20 100 100k 1
setplot noise2
let vn_vcore_uv = onoise_total*1e6
setplot op1

* nsum and psum over temperature
let temps = vector(6)
compose temps values -40 -15 10 27 50 85
let nsum = vector(6)
let psum = vector(6)
let vcore = vector(6)
let index = 0
foreach t -40 -15 10 27 50 85
  option temp=$t
  op
  let op1.nsum[op1.index] = v(xcore.nsum)
  let op1.psum[op1.index] = v(xcore.psum)
  let op1.vcore[op1.index] = v(vcore)
  let op1.index = op1.index + 1
  setplot op1
end
let dvp = psum - nsum
let nsum_m40_v = nsum[0]
let nsum_27_v = nsum[3]
let nsum_85_v = nsum[5]
let dvp_m40_v = dvp[0]
let dvp_27_v = dvp[3]
let dvp_85_v = dvp[5]
let nsum_slope_uvk = (nsum[5] - nsum[0])/125*1e6
let dvp_slope_uvk = (dvp[5] - dvp[0])/125*1e6
let nsum_85_mv = nsum[5]*1e3
let vcore_27_v = vcore[3]
let vcore_box_ppm = (vecmax(vcore) - vecmin(vcore))/vcore[3]/125*1e6
let vcore_min_v = vecmin(vcore)
let vcore_max_v = vecmax(vcore)

* figures, only with a live bias and vcore inside its window at every temperature
let ok = ibias_ua ge bias_low and ibias_ua le bias_high
let ok = ok and vcore_min_v ge vcore_low and vcore_max_v le vcore_high
let dead = 1 - ok
foreach name ibias_ua vds_sink_mv nsum_m40_v nsum_27_v nsum_85_v dvp_m40_v dvp_27_v dvp_85_v nsum_slope_uvk dvp_slope_uvk nsum_85_mv vcore_27_v vcore_box_ppm
  if ok
    let value = $name
    echo "$name = $&value"
  end
  if dead
    echo "$name = nan"
  end
end
setplot noise2
foreach name vn_vcore_uv
  if op1.ok
    let value = $name
    echo "$name = $&value"
  end
  if op1.dead
    echo "$name = nan"
  end
end
.endc
.end

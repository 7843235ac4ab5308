* Buffer loop gain, broken for AC only, real bias and ladder
.param code=32 iload=0 cload=50p
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)} bit2={floor(code/4)-2*floor(code/8)}
.param bit3={floor(code/8)-2*floor(code/16)} bit4={floor(code/16)-2*floor(code/32)} bit5={floor(code/32)-2*floor(code/64)}
.include benches/windows.inc
.nodeset v(pbias)={vdd-0.45} v(nbias)=0.45

Vdd vdd 0 {vdd}
Xenable vdd 0 en on off vref_enable
Xstartup vdd 0 off pbias nbias vref_startup
Xbias vdd 0 on off pbias nbias vref_bias
Xcore vdd 0 pbias nbias out vcore vref_core
Xbuffer vdd 0 on off pbias vcore inn out vref_buffer
Xtrim vdd 0 out fb trim0 trim1 trim2 trim3 trim4 trim5 vref_trim

* enable, held high from the supply through 1 kOhm
Renable vdd en 1k

* loop break
* The inductor closes the loop at DC only, and the capacitor injects the test signal at inn.
Lbreak fb inn 1e9
Cinject inn inject 1
Vinject inject 0 dc 0 ac 1

* trim pins through 1 kOhm
Vtrim0 drive0 0 {vdd*bit0}
Vtrim1 drive1 0 {vdd*bit1}
Vtrim2 drive2 0 {vdd*bit2}
Vtrim3 drive3 0 {vdd*bit3}
Vtrim4 drive4 0 {vdd*bit4}
Vtrim5 drive5 0 {vdd*bit5}
Rtrim0 drive0 trim0 1k
Rtrim1 drive1 trim1 1k
Rtrim2 drive2 trim2 1k
Rtrim3 drive3 trim3 1k
Rtrim4 drive4 trim4 1k
Rtrim5 drive5 trim5 1k

* load
Cload out 0 {cload}
Iload out 0 {iload}

* bias monitor
XPmonitor monitor_drain pbias monitor_supply monitor_supply sky130_fd_pr__pfet_01v8_lvt L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vmonitor_supply monitor_supply 0 {vdd}
Vmonitor monitor_drain 0 {vdd/2}

.control
set noaskquit

* every code and load inside this load capacitance
set pm_min = 1000
set nmos_min = 1000
set load_error_max = 0
set live = 1
foreach trim 0 32 63
  foreach load 0 1u 5u
    alterparam code=$trim
    alterparam iload=$load
    reset
    op
    let ib = i(vmonitor)*1e6
    set ib = "$&ib"

    * out referred to the typical code, so that every code meets the same window
    let typical = v(out)*(1 - 0.0047*($trim - 32))
    let inside = ib ge bias_low and ib le bias_high and typical ge out_low and typical le out_high
    let inside = inside and v(vcore) ge vcore_low and v(vcore) le vcore_high
    if inside eq 0
      set live = 0
    end
    let nmos = @m.xbuffer.xno.msky130_fd_pr__nfet_01v8[id]*1e6
    echo "case code $trim load $load: output sink $&nmos uA, out $&v(out) V"
    if $load ne 5u
      if nmos lt $nmos_min
        set nmos_min = "$&nmos"
      end
    end

    * out at this load against out unloaded at the same code
    if $load eq 0
      set unloaded = "$&v(out)"
    else
      let load_error = abs(v(out) - $unloaded)/$unloaded*100
      echo "case code $trim load $load: out moves $&load_error % from no load"
      if load_error gt $load_error_max
        set load_error_max = "$&load_error"
      end
    end
    ac dec 50 10 1e8
    let loop_gain = -v(fb)/v(inn)
    let magnitude_db = db(loop_gain)
    let phase_deg = 180/pi*cph(loop_gain)
    meas ac crossing_hz when magnitude_db=0
    meas ac phase_at_crossing find phase_deg at=crossing_hz
    let pm = 180 + phase_at_crossing
    echo "case code $trim load $load: margin $&pm deg at $&crossing_hz Hz"
    if pm lt $pm_min
      set pm_min = "$&pm"
    end
  end
end

* figures, only with a live circuit in every case
let pm_deg = $pm_min
let sink_min_ua = $nmos_min
let load_error_pct = $load_error_max
let ibias_ua = $ib
let live = $live
let dead = 1 - live
foreach name ibias_ua sink_min_ua pm_deg load_error_pct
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

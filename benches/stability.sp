* Buffer loop gain at its output, real bias, core and ladder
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
Xbuffer vdd 0 on off pbias vcore fb amplifier vref_buffer
Xtrim vdd 0 out fb trim0 trim1 trim2 trim3 trim4 trim5 vref_trim

* enable, held high from the supply through 1 kOhm
Renable vdd en 1k

* loop break at the buffer's output
* Both paths back to the inputs, through the ladder to inn and through the core's rail to inp, start
* at out. The loop gain is taken from a voltage and a current injection there, which needs no
* assumption on the impedances on either side.
Vbreak out amplifier dc 0 ac 1
Iinject 0 out dc 0 ac 0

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
echo > loop_cases.txt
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
    set case_live = "$&inside"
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

    * loop gain from both injections
    alter vbreak acmag=1
    alter iinject acmag=0
    ac dec 200 10 1e8
    let voltage_ratio = -v(amplifier)/v(out)
    set voltage_plot = $curplot
    alter vbreak acmag=0
    alter iinject acmag=1
    ac dec 200 10 1e8
    let current_ratio = i(vbreak)/(1 - i(vbreak))
    let voltage_ratio = {$voltage_plot}.voltage_ratio
    let loop_gain = (voltage_ratio*current_ratio - 1)/(voltage_ratio + current_ratio + 2)

    * hand the loop gain to loop_margins.tcl, which reads every crossing
    set case_file = loop_code{$trim}_load{$load}.txt
    wrdata $case_file loop_gain
    echo "$case_file $case_live" >> loop_cases.txt
  end
end

* figures, only with a live circuit in every case
let sink_min_ua = $nmos_min
let load_error_pct = $load_error_max
let ibias_ua = $ib
let live = $live
let dead = 1 - live
foreach name ibias_ua sink_min_ua load_error_pct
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

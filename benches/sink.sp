* Output sink current at code 63 with 1 uA of load
.include circuits/vref.spice
.include benches/vref_dut.inc
.include benches/windows.inc

* load, a bench current source
Iload out 0 dc 1u

.control
set noaskquit

* highest code, where out and so the sink's share of the ladder current are highest
alterparam code=63
reset
op

* live circuit, out referred to the typical code
let bias_ua = i(vmonitor)*1e6
let typical = v(out)*(1 - 0.0047*(63 - 32))
let live = bias_ua ge bias_low and bias_ua le bias_high and typical ge out_low and typical le out_high
let live = live and v(xdut.vcore) ge vcore_low and v(xdut.vcore) le vcore_high
let sink_ua = @m.xdut.xbuffer.xno.msky130_fd_pr__nfet_01v8[id]*1e6
let vout_v = v(out)
let dead = 1 - live

* figures, only with a live circuit
foreach name bias_ua vout_v sink_ua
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

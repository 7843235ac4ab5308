* Trim at 27 C and 1.8 V, then sweep temperature and supply
.include circuits/vref.spice
.include benches/vref_dut.inc
.nodeset v(xdut.pbias)={vdd-0.45} v(xdut.nbias)=0.45

.control
set noaskquit

* untrimmed output at the trim condition
option temp=27
alterparam vdd=1.8
alterparam code=32
reset
op
let vout_untrimmed_v = v(out)
let ibias_ua = i(vmonitor)*1e6
set untrimmed = "$&vout_untrimmed_v"
set bias = "$&ibias_ua"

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

* sweep temperature and supply at the trimmed code
set vmax = 0
set vmin = 10
foreach supply 1.62 1.8 1.98
  alterparam vdd=$supply
  reset
  foreach t -40 -15 10 27 50 85
    option temp=$t
    op
    let vo = v(out)
    let ib = i(vmonitor)*1e6
    if vo gt $vmax
      set vmax = "$&vo"
    end
    if vo lt $vmin
      set vmin = "$&vo"
    end
    if ib lt 0.125
      set bias = 0
    end
    if ib gt 0.5
      set bias = 0
    end
  end
end

* figures, only with a live bias at every point
let ibias_ua = $bias
let vout_untrimmed_v = $untrimmed
let vout_max_v = $vmax
let vout_min_v = $vmin
let trim_code = $code
let live = ibias_ua gt 0.125 and ibias_ua lt 0.5
let dead = 1 - live
foreach name ibias_ua trim_code vout_untrimmed_v vout_max_v vout_min_v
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

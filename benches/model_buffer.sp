* Buffer block run for the model
* The buffer runs on its own bias with the ladder in its loop and a core on out as the rail load.
* Its input is driven from a source at the core's vcore, which the model bench passes in vinp.
.param code=32 cload=50p
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)} bit2={floor(code/4)-2*floor(code/8)}
.param bit3={floor(code/8)-2*floor(code/16)} bit4={floor(code/16)-2*floor(code/32)} bit5={floor(code/32)-2*floor(code/64)}
.option reltol=1e-5 vntol=1e-8
.include benches/windows.inc
.nodeset v(pbias)={vdd-0.45} v(nbias)=0.45

Vsupply vdd 0 {vdd}
Xenable vdd 0 en on off vref_enable
Xstartup vdd 0 off pbias nbias vref_startup
Xbias vdd 0 on off pbias nbias vref_bias
Xbuffer vdd 0 on off pbias inp fb out vref_buffer
Xtrim vdd 0 out fb trim0 trim1 trim2 trim3 trim4 trim5 vref_trim
Xload vdd 0 pbias nbias out load_vcore vref_core

* enable, held high from the supply through 1 kOhm
Renable vdd en 1k

* input, at vcore
Vinp inp 0 dc {vinp} ac 1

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

* die temperature, for the control script
Btemperature temperature 0 V=temper

* bias monitor, one unit mirror
XPmonitor monitor_drain pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vmonitor monitor_drain 0 0.9

.control
set noaskquit
set wr_singlescale
set wr_vecnames

* corner conditions
op
let corner_temp = v(temperature)
let corner_vdd = v(vdd)
set corner_temp = "$&corner_temp"
set corner_vdd = "$&corner_vdd"

* input error over codes and temperature
* Each point prints: code, temperature, supply, inp, fb, out, bias copy in uA.
foreach code 0 32 63
  alterparam code=$code
  reset
  foreach celsius -40 -15 10 27 50 85
    option temp=$celsius
    op
    let die = v(temperature)
    let supply = v(vdd)
    let input = v(inp)
    let feedback = v(fb)
    let output = v(out)
    let ibias = i(vmonitor)*1e6
    echo "buffer_point $code $&die $&supply $&input $&feedback $&output $&ibias"
  end
end

* step the supply at 27 C, code 32
alterparam code=32
reset
option temp=27

* gm and drain current of one input device and one load device at 27 C, and gm of both control feeds
* Prints: pair gm in S, pair current in A, load gm in S, load current in A, XPfeed gm and
* XPfeed_copy gm in S.
op
let pair_gm = @m.xbuffer.xpinp.msky130_fd_pr__pfet_01v8[gm]
let pair_id = abs(@m.xbuffer.xpinp.msky130_fd_pr__pfet_01v8[id])
let load_gm = @m.xbuffer.xnm2.msky130_fd_pr__nfet_01v8_lvt[gm]
let load_id = abs(@m.xbuffer.xnm2.msky130_fd_pr__nfet_01v8_lvt[id])
let feed_gm = @m.xbuffer.xpfeed.msky130_fd_pr__pfet_01v8_lvt[gm]
let copy_gm = @m.xbuffer.xpfeed_copy.msky130_fd_pr__pfet_01v8_lvt[gm]
echo "buffer_gm $&pair_gm $&pair_id $&load_gm $&load_id $&feed_gm $&copy_gm"
foreach supply 1.62 1.98
  alter vsupply dc = $supply
  op
  let die = v(temperature)
  let supply = v(vdd)
  let input = v(inp)
  let feedback = v(fb)
  let output = v(out)
  let ibias = i(vmonitor)*1e6
  echo "buffer_supply 32 $&die $&supply $&input $&feedback $&output $&ibias"
end

* open-loop gain, input admittance and output noise at the corner, code 32
alter vsupply dc = $corner_vdd
option temp=$corner_temp
op
let die = v(temperature)
let supply = v(vdd)
let output = v(out)
let ibias = i(vmonitor)*1e6
echo "buffer_noise_point 32 $&die $&supply $&output $&ibias"
ac dec 50 100 100k
let gain = v(out)/(v(inp) - v(fb))
let admittance = -i(vinp)/v(inp)
wrdata buffer_ac.txt real(gain) imag(gain) real(admittance) imag(admittance)
noise v(out) vinp dec 50 100 100k 1
setplot previous
wrdata buffer_noise.txt onoise_spectrum
.endc
.end

* Whole circuit for the model comparison
.include circuits/vref.spice
.include benches/vref_dut.inc
.include benches/windows.inc
.option reltol=1e-5 vntol=1e-8
.nodeset v(xdut.pbias)={vdd-0.45} v(xdut.nbias)=0.45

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

* out over codes and temperature
* Each point prints: code, temperature, supply, vcore, out, bias copy in uA.
foreach code 0 32 63
  alterparam code=$code
  reset
  foreach celsius -40 -15 10 27 50 85
    option temp=$celsius
    op
    let die = v(temperature)
    let supply = v(vdd)
    let core = v(xdut.vcore)
    let output = v(out)
    let ibias = i(vmonitor)*1e6
    echo "whole_point $code $&die $&supply $&core $&output $&ibias"
  end
end

* output noise at the corner, code 32, 50 pF
alterparam code=32
reset
option temp=$corner_temp
op
let die = v(temperature)
let supply = v(vdd)
let core = v(xdut.vcore)
let output = v(out)
let ibias = i(vmonitor)*1e6
echo "whole_noise_point 32 $&die $&supply $&core $&output $&ibias"
noise v(out) vdd dec 50 100 100k 1
let total = onoise_total
echo "whole_noise_total $&total"
setplot previous
wrdata whole_noise.txt onoise_spectrum
.endc
.end

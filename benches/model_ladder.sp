* Ladder block run for the model
.param code=32
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)} bit2={floor(code/4)-2*floor(code/8)}
.param bit3={floor(code/8)-2*floor(code/16)} bit4={floor(code/16)-2*floor(code/32)} bit5={floor(code/32)-2*floor(code/64)}
.option reltol=1e-5 vntol=1e-8

Vsupply vdd 0 {vdd}
Xtrim vdd 0 out fb trim0 trim1 trim2 trim3 trim4 trim5 vref_trim

* out, held at the reference's level
Vout out 0 0.8

* buffer input on fb
Cinput fb 0 0.2p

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

* die temperature, for the control script
Btemperature temperature 0 V=temper

.control
set noaskquit

* every code at 27 C
* Each point prints: code, temperature, the ratio fb/out and the ladder current in uA.
let code = 0
while code lt 64
  set code = "$&code"
  alterparam code=$code
  reset
  option temp=27
  op
  let ratio = v(fb)/v(out)
  let current = -i(vout)*1e6
  let die = v(temperature)
  echo "ladder_point $code $&die $&ratio $&current"
  let code = $code + 1
end

* codes 0, 32 and 63 over temperature
foreach code 0 32 63
  alterparam code=$code
  reset
  foreach celsius -40 -15 10 50 85
    option temp=$celsius
    op
    let ratio = v(fb)/v(out)
    let current = -i(vout)*1e6
    let die = v(temperature)
    echo "ladder_point $code $&die $&ratio $&current"
  end
end
.endc
.end

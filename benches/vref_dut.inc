* Whole reference on its pins

* trim code and its bits
.param code=32 ramp=10u cload=50p rload=1e12 enable=1
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)} bit2={floor(code/4)-2*floor(code/8)}
.param bit3={floor(code/8)-2*floor(code/16)} bit4={floor(code/16)-2*floor(code/32)} bit5={floor(code/32)-2*floor(code/64)}

* supply, with a real edge
Vdd vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd}) ac 1

Xdut vdd 0 en out trim0 trim1 trim2 trim3 trim4 trim5 vref

* trim pins, each driven through 1 kOhm and ramped with the supply
Vtrim0 drive0 0 dc {vdd*bit0} pwl(0 0 {ramp} {vdd*bit0})
Vtrim1 drive1 0 dc {vdd*bit1} pwl(0 0 {ramp} {vdd*bit1})
Vtrim2 drive2 0 dc {vdd*bit2} pwl(0 0 {ramp} {vdd*bit2})
Vtrim3 drive3 0 dc {vdd*bit3} pwl(0 0 {ramp} {vdd*bit3})
Vtrim4 drive4 0 dc {vdd*bit4} pwl(0 0 {ramp} {vdd*bit4})
Vtrim5 drive5 0 dc {vdd*bit5} pwl(0 0 {ramp} {vdd*bit5})
Rtrim0 drive0 trim0 1k
Rtrim1 drive1 trim1 1k
Rtrim2 drive2 trim2 1k
Rtrim3 drive3 trim3 1k
Rtrim4 drive4 trim4 1k
Rtrim5 drive5 trim5 1k

* enable, through 1 kOhm and ramped with the supply
Venable enable_drive 0 dc {vdd*enable} pwl(0 0 {ramp} {vdd*enable})
Renable enable_drive en 1k

* load
Cload out 0 {cload}
Rload out 0 {rload}

* bias monitor
* A unit mirror outside the IP copies the gate voltage of pbias, so that the
* monitor's own current is not drawn from the IP's supply.
Vmonitor_supply monitor_supply 0 dc {vdd} pwl(0 0 {ramp} {vdd})
Bmonitor_gate monitor_gate 0 V=v(xdut.pbias)-v(vdd)+v(monitor_supply)
XPmonitor monitor_drain monitor_gate monitor_supply monitor_supply sky130_fd_pr__pfet_01v8_lvt L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vmonitor monitor_drain 0 dc {vdd/2} pwl(0 0 {ramp} {vdd/2})

* die temperature, for the control scripts
Btemperature temperature 0 V=temper

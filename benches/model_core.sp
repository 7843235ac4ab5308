* Core block run for the model
* The core runs on its own bias and start-up, with rail held by a source and vcore left open.
.option reltol=1e-5 vntol=1e-8
.include benches/windows.inc
.nodeset v(pbias)={vdd-0.45} v(nbias)=0.45

Vsupply vdd 0 {vdd}
Xenable vdd 0 en on off vref_enable
Xstartup vdd 0 off pbias nbias vref_startup
Xbias vdd 0 on off pbias nbias vref_bias
Xcore vdd 0 pbias nbias rail vcore vref_core

* enable, held high from the supply through 1 kOhm
Renable vdd en 1k

* rail, held at the output's level
Vrail rail 0 0.8

* test current into vcore, for its source impedance
Iprobe 0 vcore dc 0 ac 1

* die temperature, for the control script
Btemperature temperature 0 V=temper

* bias monitor, one unit mirror
XPmonitor monitor_drain pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vmonitor monitor_drain 0 0.9

* gm/Id replicas, each one unit fed with its branch's current
* The branch currents come from the bias copy and from the follower's current in Vrail, so the
* replicas load nothing of the core.
Bdiode_feed 0 replica_nmos_diode I=0.4*i(vmonitor)
XNreplica_diode replica_nmos_diode replica_nmos_diode 0 0 sky130_fd_pr__nfet_01v8 L=10 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Bfollower_feed 0 replica_nmos_follower I=-i(vrail)/14
XNreplica_follower replica_nmos_follower replica_nmos_follower 0 0 sky130_fd_pr__nfet_01v8_lvt L=10 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Bpfollower_sink replica_pmos_follower 0 I=(-0.4*i(vmonitor)-i(vrail))/4
XPreplica_follower replica_pmos_follower replica_pmos_follower vdd vdd sky130_fd_pr__pfet_01v8 L=5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Bpdiode_sink replica_pmos_diode 0 I=(4.4*i(vmonitor)+i(vrail))/2
XPreplica_diode replica_pmos_diode replica_pmos_diode vdd vdd sky130_fd_pr__pfet_01v8_lvt L=5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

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

* gm/Id of each device kind at 27 C and the corner supply
* Prints: feed, NMOS diode and sinks, NMOS follower, PMOS follower, PMOS diode, in 1/V, then the
* bias unit and NMOS follower currents in A.
option temp=27
op
let feed = @m.xpmonitor.msky130_fd_pr__pfet_01v8_lvt[gm]/abs(@m.xpmonitor.msky130_fd_pr__pfet_01v8_lvt[id])
let diode = @m.xnreplica_diode.msky130_fd_pr__nfet_01v8[gm]/abs(@m.xnreplica_diode.msky130_fd_pr__nfet_01v8[id])
let follower = @m.xnreplica_follower.msky130_fd_pr__nfet_01v8_lvt[gm]/abs(@m.xnreplica_follower.msky130_fd_pr__nfet_01v8_lvt[id])
let pfollower = @m.xpreplica_follower.msky130_fd_pr__pfet_01v8[gm]/abs(@m.xpreplica_follower.msky130_fd_pr__pfet_01v8[id])
let pdiode = @m.xpreplica_diode.msky130_fd_pr__pfet_01v8_lvt[gm]/abs(@m.xpreplica_diode.msky130_fd_pr__pfet_01v8_lvt[id])
let unit = i(vmonitor)
let follower_current = -i(vrail)
echo "core_gm $&feed $&diode $&follower $&pfollower $&pdiode $&unit $&follower_current"

* sweep temperature and rail
* Each point prints: temperature, rail, supply, nsum, psum, vcore, bias copy in uA.
foreach celsius -40 -15 10 27 50 85
  option temp=$celsius
  foreach rail 0.65 0.8 0.95
    alter vrail dc = $rail
    op
    let ibias = i(vmonitor)*1e6
    let die = v(temperature)
    let supply = v(vdd)
    let nsum = v(xcore.nsum)
    let psum = v(xcore.psum)
    let core = v(vcore)
    echo "core_point $&die $rail $&supply $&nsum $&psum $&core $&ibias"
  end
end

* step the supply at 27 C
alter vrail dc = 0.8
option temp=27
foreach supply 1.62 1.98
  alter vsupply dc = $supply
  op
  let ibias = i(vmonitor)*1e6
  let die = v(temperature)
  let supply = v(vdd)
  let nsum = v(xcore.nsum)
  let psum = v(xcore.psum)
  let core = v(vcore)
  echo "core_supply $&die 0.8 $&supply $&nsum $&psum $&core $&ibias"
end

* source impedance and open-circuit noise at vcore, corner temperature and supply
alter vsupply dc = $corner_vdd
option temp=$corner_temp
op
let ibias = i(vmonitor)*1e6
let die = v(temperature)
let supply = v(vdd)
let core = v(vcore)
echo "core_noise_point $&die $&supply $&core $&ibias"
ac dec 50 100 100k
wrdata core_impedance.txt real(v(vcore)) imag(v(vcore))
noise v(vcore) iprobe dec 50 100 100k 1
setplot previous
wrdata core_noise.txt onoise_spectrum
.endc
.end

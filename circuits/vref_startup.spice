* Bias start-up
.subckt vref_startup vdd vss pbias nbias

* weak pull-up
* The pull-up gates sit on nbias, so the pull-up is fully on while the bias is dead and
* drops to about 20 nA once nbias comes up.
XMpullup1 pullup1 nbias vdd vdd sky130_fd_pr__pfet_01v8 L=20 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum width, long, one of three in series
XMpullup2 pullup2 nbias pullup1 vdd sky130_fd_pr__pfet_01v8 L=20 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ one of three in series
XMpullup3 kick nbias pullup2 vdd sky130_fd_pr__pfet_01v8 L=20 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ one of three in series

* discharge switch
XMdischarge kick nbias vss vss sky130_fd_pr__nfet_01v8 L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, sinks Iu, at least five times the pull-up

* injector
XMinject pbias kick vss vss sky130_fd_pr__nfet_01v8 L=4 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ small, a few uA pulls pbias down against its load

* wire loads
Cwire_kick kick vss 2f
.ends vref_startup

* Bias start-up
.subckt vref_startup vdd vss off pbias nbias

* pull-up chain switch
* Opens the chain while the part is off. The bias block then holds nbias at vss, which would
* otherwise turn the pull-up fully on and push kick up against the pbias hold.
XPenable limit0 off vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* pull-up limiter
* Six always-on devices above the pull-up degenerate it, so that it carries about 35 nA at
* fast_hot once the bias runs. Their gates sit on vss and not on nbias, since gate area on nbias
* couples the supply into the bias and costs supply rejection.
XMlimit1 limit1 vss limit0 vdd sky130_fd_pr__pfet_01v8 L=20 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum width, longest bin, one of six in series
XMlimit2 limit2 vss limit1 vdd sky130_fd_pr__pfet_01v8 L=20 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ one of six in series
XMlimit3 limit3 vss limit2 vdd sky130_fd_pr__pfet_01v8 L=20 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ one of six in series
XMlimit4 limit4 vss limit3 vdd sky130_fd_pr__pfet_01v8 L=20 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ one of six in series
XMlimit5 limit5 vss limit4 vdd sky130_fd_pr__pfet_01v8 L=20 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ one of six in series
XMlimit6 limit6 vss limit5 vdd sky130_fd_pr__pfet_01v8 L=20 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ one of six in series

* weak pull-up
* The pull-up gates sit on nbias, so the pull-up is fully on while the bias is dead and
* drops to about 12 nA at tt once nbias comes up.
XMpullup1 pullup1 nbias limit6 vdd sky130_fd_pr__pfet_01v8 L=20 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum width, long, one of three in series
XMpullup2 pullup2 nbias pullup1 vdd sky130_fd_pr__pfet_01v8 L=20 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ one of three in series
XMpullup3 kick nbias pullup2 vdd sky130_fd_pr__pfet_01v8 L=20 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ one of three in series

* discharge switch
XMdischarge kick nbias vss vss sky130_fd_pr__nfet_01v8 L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, sinks Iu, at least five times the pull-up

* kick hold
XMhold kick off vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ keeps the injector off while the part is off

* injector
XMinject pbias kick vss vss sky130_fd_pr__nfet_01v8 L=4 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ small, a few uA pulls pbias down against its load

* wire loads
Cwire_kick kick vss 2f
Cwire_limit0 limit0 vss 1f
.ends vref_startup

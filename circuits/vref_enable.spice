* Enable input
.subckt vref_enable vdd vss en on off

* deglitch filter
* About 0.93 MOhm and 1.8 pF. A low pulse on en must last about 1.8 us at tt, 1.3 us at fast_hot
* and 2.4 us at slow_cold before the trigger sees it.
XRfilter1 en filter1 vss sky130_fd_pr__res_high_po w=0.35 l=250 $ one leg of four
XRfilter2 filter1 filter2 vss sky130_fd_pr__res_high_po w=0.35 l=250 $ one leg of four
XRfilter3 filter2 filter3 vss sky130_fd_pr__res_high_po w=0.35 l=250 $ one leg of four
XRfilter4 filter3 filtered vss sky130_fd_pr__res_high_po w=0.35 l=250 $ one leg of four
XCfilter filtered vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* Schmitt trigger
* The p side is lvt because a pfet_01v8 stack at 1.62 V and -40 C trips only once en is near or below
* 0.3 of the supply. The feedback devices are long, which sets the thresholds near 0.4 and 0.6
* of the supply and keeps the current through them small with en between the two.
XPupper mid_p filtered vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPlower trip filtered mid_p vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPfeedback vss trip mid_p vdd sky130_fd_pr__pfet_01v8_lvt L=16 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, sets the falling threshold
XNupper trip filtered mid_n vss sky130_fd_pr__nfet_01v8 L=8 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNlower mid_n filtered vss vss sky130_fd_pr__nfet_01v8 L=8 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, about 80 nA at fast_hot with en at 0.3 of the supply
XNfeedback vdd trip mid_n vss sky130_fd_pr__nfet_01v8 L=16 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, sets the rising threshold

* outputs
* on falls one inverter ahead of off, so the PMOS holds close before the NMOS holds ground drive.
* Both lines swing rail to rail, so the PMOS holds' gates follow vdd and supply ripple does not
* modulate their leakage into the class-AB control's high-impedance nodes.
XPon on trip vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNon on trip vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPoff off on vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNoff off on vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire loads
Cwire_en en vss 2f
Cwire_filter1 filter1 vss 1f
Cwire_filter2 filter2 vss 1f
Cwire_filter3 filter3 vss 1f
Cwire_filtered filtered vss 2f
Cwire_mid_p mid_p vss 1f
Cwire_mid_n mid_n vss 1f
Cwire_trip trip vss 2f
Cwire_on on vss 20f
Cwire_off off vss 20f
.ends vref_enable

* Beta multiplier bias
.subckt vref_bias vdd vss on off pbias nbias

* bias line holds
XPhold pbias on vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ every pbias mirror off
XNhold nbias off vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ every nbias mirror off

* pmos mirror
XMmirror nbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, low threshold leaves room at 1.62 V and -40 C
XMpdiode pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, sets pbias

* nmos pair
XMndiode nbias nbias vss vss sky130_fd_pr__nfet_01v8 L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, sets nbias
XMratio1 cascode nbias source vss sky130_fd_pr__nfet_01v8 L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, one of eight for a ratio of 8
XMratio2 cascode nbias source vss sky130_fd_pr__nfet_01v8 L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, one of eight
XMratio3 cascode nbias source vss sky130_fd_pr__nfet_01v8 L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, one of eight
XMratio4 cascode nbias source vss sky130_fd_pr__nfet_01v8 L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, one of eight
XMratio5 cascode nbias source vss sky130_fd_pr__nfet_01v8 L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, one of eight
XMratio6 cascode nbias source vss sky130_fd_pr__nfet_01v8 L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, one of eight
XMratio7 cascode nbias source vss sky130_fd_pr__nfet_01v8 L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, one of eight
XMratio8 cascode nbias source vss sky130_fd_pr__nfet_01v8 L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, one of eight

* ratio cascode
* Holds the ratio devices' drains near 0.14 V whatever the supply does. Their weak-inversion
* output conductance is about 11 %/V at any length in this kit, and without the cascode it moved the
* bias current by 7 %/V.
XMcascode pbias nbias cascode vss sky130_fd_pr__nfet_01v8_lvt L=4 W=40 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ wide lvt, so its gate-source drop stays well below nbias

* degeneration resistor
XRdegen1 source degen1 vss sky130_fd_pr__res_high_po w=0.69 l=90 $ eight legs make 340 kohm for 0.25 uA
XRdegen2 degen1 degen2 vss sky130_fd_pr__res_high_po w=0.69 l=90 $ one leg of eight
XRdegen3 degen2 degen3 vss sky130_fd_pr__res_high_po w=0.69 l=90 $ one leg of eight
XRdegen4 degen3 degen4 vss sky130_fd_pr__res_high_po w=0.69 l=90 $ one leg of eight
XRdegen5 degen4 degen5 vss sky130_fd_pr__res_high_po w=0.69 l=90 $ one leg of eight
XRdegen6 degen5 degen6 vss sky130_fd_pr__res_high_po w=0.69 l=90 $ one leg of eight
XRdegen7 degen6 degen7 vss sky130_fd_pr__res_high_po w=0.69 l=90 $ one leg of eight
XRdegen8 degen7 vss vss sky130_fd_pr__res_high_po w=0.69 l=90 $ one leg of eight

* wire loads
Cwire_pbias pbias vss 10f
Cwire_nbias nbias vss 10f
Cwire_source source vss 5f
Cwire_cascode cascode vss 5f
.ends vref_bias

* Threshold-difference core

.subckt vref_core vdd vss pbias nbias rail vcore

* feed cascode bias
* A long pfet_01v8_lvt diode at sixteen times the cascodes' current density splits the room above
* ptop between feed and cascode by that density ratio, which no process corner moves. A pfet_01v8
* diode split it by a threshold difference, and left the cascodes 37 mV on a fast part at -40 C.
* Its sink comes from nbias, so that the cascodes add no zero-current state.
XPcascode_ref pcascode pcascode vdd vdd sky130_fd_pr__pfet_01v8_lvt L=16 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMcascode_ref pcascode nbias vss vss sky130_fd_pr__nfet_01v8 L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half a unit, a quarter left the feeds 4.3 UT and 17% short of their current

* NMOS pair feed, two bias units, cascoded
XPfeed_na feed_na pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bias unit
XPfeed_nb feed_nb pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPcascode_na g1 pcascode feed_na vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ W/L 2, deep in weak inversion so it saturates in 0.1 V
XPcascode_nb g1 pcascode feed_nb vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* nfet_01v8 diode, five units
XMdiode_a g1 g1 vss vss sky130_fd_pr__nfet_01v8 L=10 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 100 um2 in all, its flicker dominates the core
XMdiode_b g1 g1 vss vss sky130_fd_pr__nfet_01v8 L=10 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdiode_c g1 g1 vss vss sky130_fd_pr__nfet_01v8 L=10 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdiode_d g1 g1 vss vss sky130_fd_pr__nfet_01v8 L=10 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdiode_e g1 g1 vss vss sky130_fd_pr__nfet_01v8 L=10 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* nfet_01v8_lvt follower, fourteen units
* Bulk is its own p-well on deep n-well, tied to nsum, so that nsum moves one for one with dVN.
* Drains and the deep n-well hang on rail (out at the top level), which keeps the supply off nsum.
XMfollow_a rail g1 nsum nsum sky130_fd_pr__nfet_01v8_lvt L=10 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ k = 14/5 sets the nsum slope and keeps the sink saturated at fast_hot
XMfollow_b rail g1 nsum nsum sky130_fd_pr__nfet_01v8_lvt L=10 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMfollow_c rail g1 nsum nsum sky130_fd_pr__nfet_01v8_lvt L=10 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMfollow_d rail g1 nsum nsum sky130_fd_pr__nfet_01v8_lvt L=10 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMfollow_e rail g1 nsum nsum sky130_fd_pr__nfet_01v8_lvt L=10 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMfollow_f rail g1 nsum nsum sky130_fd_pr__nfet_01v8_lvt L=10 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMfollow_g rail g1 nsum nsum sky130_fd_pr__nfet_01v8_lvt L=10 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMfollow_h rail g1 nsum nsum sky130_fd_pr__nfet_01v8_lvt L=10 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMfollow_i rail g1 nsum nsum sky130_fd_pr__nfet_01v8_lvt L=10 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMfollow_j rail g1 nsum nsum sky130_fd_pr__nfet_01v8_lvt L=10 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMfollow_k rail g1 nsum nsum sky130_fd_pr__nfet_01v8_lvt L=10 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMfollow_l rail g1 nsum nsum sky130_fd_pr__nfet_01v8_lvt L=10 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMfollow_m rail g1 nsum nsum sky130_fd_pr__nfet_01v8_lvt L=10 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMfollow_n rail g1 nsum nsum sky130_fd_pr__nfet_01v8_lvt L=10 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* nsum sink, eight units mirrored from the diode
* Mirroring from g1 and not from nbias makes a bias-line current change move both
* members of the NMOS pair together, so most of the bias noise cancels in nsum.
XMsink_na nsum g1 vss vss sky130_fd_pr__nfet_01v8 L=20 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ W/L of a diode unit at four times its area, for flicker
XMsink_nb nsum g1 vss vss sky130_fd_pr__nfet_01v8 L=20 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMsink_nc nsum g1 vss vss sky130_fd_pr__nfet_01v8 L=20 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMsink_nd nsum g1 vss vss sky130_fd_pr__nfet_01v8 L=20 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMsink_ne nsum g1 vss vss sky130_fd_pr__nfet_01v8 L=20 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMsink_nf nsum g1 vss vss sky130_fd_pr__nfet_01v8 L=20 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMsink_ng nsum g1 vss vss sky130_fd_pr__nfet_01v8 L=20 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMsink_nh nsum g1 vss vss sky130_fd_pr__nfet_01v8 L=20 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* PMOS pair feed, four bias units, cascoded
* Only 0.35 V lies between ptop and vdd at slow_cold, where a lone feed runs on the knee of its
* output curve at 6 %/V and the follower takes all of that change.
XPfeed_pa feed_pa pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bias unit
XPfeed_pb feed_pb pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPfeed_pc feed_pc pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPfeed_pd feed_pd pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPcascode_pa ptop pcascode feed_pa vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPcascode_pb ptop pcascode feed_pb vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPcascode_pc ptop pcascode feed_pc vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPcascode_pd ptop pcascode feed_pd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* pfet_01v8 follower, four units
XPfollow_a vss nsum ptop ptop sky130_fd_pr__pfet_01v8 L=5 W=3.6 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78 $ 1.8 times the lvt diode's W/L trims the PTAT part of dVP, L = 5 cuts the lvt corner shift
XPfollow_b vss nsum ptop ptop sky130_fd_pr__pfet_01v8 L=5 W=3.6 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78
XPfollow_c vss nsum ptop ptop sky130_fd_pr__pfet_01v8 L=5 W=3.6 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78
XPfollow_d vss nsum ptop ptop sky130_fd_pr__pfet_01v8 L=5 W=3.6 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78

* pfet_01v8_lvt diode, two units
XPdiode_a psum psum ptop ptop sky130_fd_pr__pfet_01v8_lvt L=5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 40 um2 in all, shares the n-well at ptop
XPdiode_b psum psum ptop ptop sky130_fd_pr__pfet_01v8_lvt L=5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* psum sink, three units mirrored from the diode
XMsink_pa psum g1 vss vss sky130_fd_pr__nfet_01v8 L=20 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ holds the lvt diode on if the divider current falls
XMsink_pb psum g1 vss vss sky130_fd_pr__nfet_01v8 L=20 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMsink_pc psum g1 vss vss sky130_fd_pr__nfet_01v8 L=20 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* b divider, ten equal units
* b = 2/10 of dVP from psum to nsum, 1.4 MOhm so that the divider draws about 0.33 uA.
XRdiv1 psum div1 vss sky130_fd_pr__res_high_po w=0.35 l=140 $ 140 kOhm unit
XRdiv2 div1 div2 vss sky130_fd_pr__res_high_po w=0.35 l=140
XRdiv3 div2 div3 vss sky130_fd_pr__res_high_po w=0.35 l=140
XRdiv4 div3 div4 vss sky130_fd_pr__res_high_po w=0.35 l=140
XRdiv5 div4 div5 vss sky130_fd_pr__res_high_po w=0.35 l=140
XRdiv6 div5 div6 vss sky130_fd_pr__res_high_po w=0.35 l=140
XRdiv7 div6 div7 vss sky130_fd_pr__res_high_po w=0.35 l=140
XRdiv8 div7 vcore vss sky130_fd_pr__res_high_po w=0.35 l=140
XRdiv9 vcore div9 vss sky130_fd_pr__res_high_po w=0.35 l=140
XRdiv10 div9 nsum vss sky130_fd_pr__res_high_po w=0.35 l=140

.ends vref_core

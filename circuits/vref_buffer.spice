* Reference output buffer

.subckt vref_buffer vdd vss on off pbias inp inn out

* holds while the part is off
* Each gate of the output stage and each bias node of the class-AB control gets its own switch,
* since a gate left without current can float to a level that turns its device on. The holds on
* the bias nodes are long, to keep their leakage small at fast_hot.
* When the part turns off, drive is grounded while bias_n still holds its charge, so XNcontrol
* pulls on gate until bias_n has discharged. The gate and bias_n holds are sized to win that
* fight. With both at L=1 W=0.42, gate fell to 0.12 V at slow_cold and out rose by 68%.
XNhold_drive drive off vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPhold_gate gate on vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ L=0.5, since L=0.15 leaks nA into gate at fast_hot
XPhold_bias_p bias_p on vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPhold_stack_p stack_p on vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNhold_bias_n bias_n off vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ empties the 13 pF filter in about 160 ns at slow_cold
XNhold_stack_n stack_n off vss vss sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNhold_charge charge off vss vss sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNhold_limit limit off vss vss sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNhold_out out off vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ out to a defined level for the monitors it feeds
* Empties the vcore filter with out, so that a restart after a short low pulse finds vcore at
* zero as at power-up. With vcore still charged, out overshot by 2.0% at slow_cold.
XNhold_inp inp off vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* input tail
* two and a half units, 0.59 uA. The half unit given up pays for the sink's margin at slow_cold
* and costs about 0.5 uVrms of noise and 2 dB of psrr_1k there.
XPT1 tail pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPT2 tail pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPT3 tail pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* input pair
* W/L 7.6 for weak inversion gm; 190 um2 for offset
* pfet_01v8 in its own well tied to tail. The higher threshold keeps the pair saturated on a fast
* hot part without a bulk at vdd, whose gate-bulk capacitance put supply ripple straight onto vcore.
XPINN mirror inn tail tail sky130_fd_pr__pfet_01v8 L=5 W=38 nf=1 ad=11.02 as=11.02 pd=76.58 ps=76.58
XPINP drive inp tail tail sky130_fd_pr__pfet_01v8 L=5 W=38 nf=1 ad=11.02 as=11.02 pd=76.58 ps=76.58

* mirror load
* Each side carries half the tail and the control current. The source resistors set the load
* noise near 4kT/R, well under the pair's. Keep their drop near 0.15 V so the pair stays
* saturated on a fast hot part with inp near 0.21 V.
* lvt at W/L 20 holds the gate near 0.4 V
XNM1 mirror mirror source1 vss sky130_fd_pr__nfet_01v8_lvt L=2 W=40 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XNM2 drive mirror source2 vss sky130_fd_pr__nfet_01v8_lvt L=2 W=40 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
* 300 kOhm each, 0.14 V at 0.48 uA
XRS1 source1 vss vss sky130_fd_pr__res_high_po w=0.69 l=630
XRS2 source2 vss vss sky130_fd_pr__res_high_po w=0.69 l=630

* control current return
* A copy of the control current enters the mirror, so XNM2 takes the control current back out of
* drive. The copy's cascode sits on bias_p, which puts its source one XPcontrol drop above bias_p,
* where XPfeed's drain is. Both feeds then see the same drain voltage and move together with the
* supply and the bias, which keeps the line sensitivity low.
XPfeed_copy feed_copy pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt L=16 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of XPfeed
XPcopy_cascode mirror bias_p feed_copy vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=12.6 nf=1 ad=3.654 as=3.654 pd=25.78 ps=25.78 $ XPcontrol at ten times its current

* class-AB control
* The control current enters at gate and splits between the two control devices, which hold the
* pull-up and XNO in two translinear loops. The pull-up loop is referred to vdd, so supply ripple
* does not reach the pull-up's gate-source voltage.
XPfeed gate pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt L=16 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half a unit, 0.12 uA
XPcontrola drive bias_p control_p1 vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=3.78 nf=1 ad=1.0962 as=1.0962 pd=8.14 ps=8.14 $ three L=2 units in series, W/L 0.63 and 23 um2 for matching; carries a tenth of the control current, so XNO hardly moves with load
XPcontrolb control_p1 bias_p control_p2 vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=3.78 nf=1 ad=1.0962 as=1.0962 pd=8.14 ps=8.14
XPcontrolc control_p2 bias_p gate vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=3.78 nf=1 ad=1.0962 as=1.0962 pd=8.14 ps=8.14
XNcontrola control_cascode bias_n control_n1 vss sky130_fd_pr__nfet_01v8 L=2 W=6.6 nf=1 ad=1.914 as=1.914 pd=13.78 ps=13.78 $ two L=2 units, W/L 1.65 and 26 um2, 6.6 times XNstack2, for XNO near 1.2 uA at slow_cold; the standard threshold against its lvt cascode gives its drain about 0.2 V
XNcontrolb control_n1 bias_n drive vss sky130_fd_pr__nfet_01v8 L=2 W=6.6 nf=1 ad=1.914 as=1.914 pd=13.78 ps=13.78
* Cascodes XNcontrol on its own gate line. Its low threshold against XNcontrol's standard one
* leaves XNcontrol's drain about 0.2 V; an lvt XNcontrol left it near 0.1 V, about 3 UT. Without
* the cascode the drain conductance of XNcontrol, seen at gate with the control's gain of about
* twelve, loads drive and costs first-stage gain and line sensitivity.
XNcontrol_cascode gate bias_n control_cascode vss sky130_fd_pr__nfet_01v8_lvt L=1 W=32 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58

* control bias, n side
XPfeed_na bias_n pbias feed_n1 vdd sky130_fd_pr__pfet_01v8_lvt L=16 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ an eighth of a unit, two L=16 units, 32 um2
XPfeed_nb feed_n1 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt L=16 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNstack2a bias_n bias_n stack2_n1 vss sky130_fd_pr__nfet_01v8 L=2 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ XNcontrol's kind and unit length, five units, W/L 0.25 and 25 um2
XNstack2b stack2_n1 bias_n stack2_n2 vss sky130_fd_pr__nfet_01v8 L=2 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XNstack2c stack2_n2 bias_n stack2_n3 vss sky130_fd_pr__nfet_01v8 L=2 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XNstack2d stack2_n3 bias_n stack2_n4 vss sky130_fd_pr__nfet_01v8 L=2 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XNstack2e stack2_n4 bias_n stack_n vss sky130_fd_pr__nfet_01v8 L=2 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XNstack1a stack_n stack_n stack1_n1 vss sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ XNO's kind and unit length, four units, W/L 0.125 and 32 um2, carries both feeds
XNstack1b stack1_n1 stack_n stack1_n2 vss sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNstack1c stack1_n2 stack_n stack1_n3 vss sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNstack1d stack1_n3 stack_n vss vss sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* about 13 pF, filters the stack's noise
* Noise on bias_n moves gate by the control's gain and lands at out unfiltered above the loop's
* crossing.
XCbias_n1 bias_n vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCbias_n2 bias_n vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCbias_n3 bias_n vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCbias_n4 bias_n vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCbias_n5 bias_n vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCbias_n6 bias_n vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCbias_n7 bias_n vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* bias_n charger
* XPfeed_n alone would take about 0.4 ms to charge the filter after en rises or the supply
* returns, and drive follows bias_n, so the first stage would spend its current on the Miller
* capacitor and out would sit a few percent off for that long. XNcharge charges bias_n at once
* while it lies more than about 70 mV below its level. Once bias_n is there, XNdetect passes
* XPdetect's current into stack_n and holds charge below bias_n, which turns XNcharge off.
XPdetecta charge pbias detect_p1 vdd sky130_fd_pr__pfet_01v8_lvt L=20 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ about 20 nA, two L=20 units, 34 um2
XPdetectb detect_p1 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt L=20 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNdetecta charge bias_n detect_n1 vss sky130_fd_pr__nfet_01v8 L=2 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ twice XNstack2, sinks about three times XPdetect at bias_n's level
XNdetectb detect_n1 bias_n detect_n2 vss sky130_fd_pr__nfet_01v8 L=2 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XNdetectc detect_n2 bias_n detect_n3 vss sky130_fd_pr__nfet_01v8 L=2 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XNdetectd detect_n3 bias_n detect_n4 vss sky130_fd_pr__nfet_01v8 L=2 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XNdetecte detect_n4 bias_n stack_n vss sky130_fd_pr__nfet_01v8 L=2 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XNcharge vdd charge bias_n vss sky130_fd_pr__nfet_01v8_lvt L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ lvt, so it lifts bias_n close to its level at slow_cold

* control bias, p side
XNsink_pa bias_p stack_n sink_p1 vss sky130_fd_pr__nfet_01v8 L=4 W=1.33 nf=1 ad=0.3857 as=0.3857 pd=3.24 ps=3.24 $ about 34 nA, two thirds of XNstack1, 21 um2
XNsink_pb sink_p1 stack_n sink_p2 vss sky130_fd_pr__nfet_01v8 L=4 W=1.33 nf=1 ad=0.3857 as=0.3857 pd=3.24 ps=3.24
XNsink_pc sink_p2 stack_n sink_p3 vss sky130_fd_pr__nfet_01v8 L=4 W=1.33 nf=1 ad=0.3857 as=0.3857 pd=3.24 ps=3.24
XNsink_pd sink_p3 stack_n vss vss sky130_fd_pr__nfet_01v8 L=4 W=1.33 nf=1 ad=0.3857 as=0.3857 pd=3.24 ps=3.24
XPstack1a stack_p stack_p stack1_p1 vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=2.1 nf=1 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ XPO's kind and unit length, five units, W/L 0.21 and 21 um2
XPstack1b stack1_p1 stack_p stack1_p2 vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=2.1 nf=1 ad=0.609 as=0.609 pd=4.78 ps=4.78
XPstack1c stack1_p2 stack_p stack1_p3 vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=2.1 nf=1 ad=0.609 as=0.609 pd=4.78 ps=4.78
XPstack1d stack1_p3 stack_p stack1_p4 vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=2.1 nf=1 ad=0.609 as=0.609 pd=4.78 ps=4.78
XPstack1e stack1_p4 stack_p vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=2.1 nf=1 ad=0.609 as=0.609 pd=4.78 ps=4.78
XPstack2a bias_p bias_p stack2_p1 vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ XPcontrol's kind and unit length, five units, W/L 0.25 and 25 um2
XPstack2b stack2_p1 bias_p stack2_p2 vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XPstack2c stack2_p2 bias_p stack2_p3 vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XPstack2d stack2_p3 bias_p stack2_p4 vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XPstack2e stack2_p4 bias_p stack_p vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58

* output stage
* Idles near 3.6 uA at tt, the ladder, the core follower on rail and XNO's 1.5 uA. L = 2 halves the
* drain conductance against L = 1, so gate moves less with the supply.
XPO out gate vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* about 1.5 uA at tt and 1.15 uA at slow_cold with 1 uA of load, set by XNcontrol's width
XNO out drive vss vss sky130_fd_pr__nfet_01v8 L=4 W=6.65 nf=1 ad=1.929 as=1.929 pd=13.88 ps=13.88

* pull-up limit
* Sources current into drive once the pull-up carries more than about 17 uA at tt (12 uA at
* slow_cold), which keeps the control out of saturation while out climbs back from a brown-out.
* Without it the first stage pulls drive low, gate collapses onto drive, and the Miller capacitor
* winds up while the pull-up charges out with the loop open. The limit is off at every code with
* up to 5 uA of load.
XPsense limit gate vdd vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about a 190th of XPO
XNlimita limit stack_n limit_n1 vss sky130_fd_pr__nfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice XNstack1
XNlimitb limit_n1 stack_n limit_n2 vss sky130_fd_pr__nfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNlimitc limit_n2 stack_n limit_n3 vss sky130_fd_pr__nfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNlimitd limit_n3 stack_n vss vss sky130_fd_pr__nfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNgate_limit vdd limit gate vss sky130_fd_pr__nfet_01v8 L=2 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ lifts gate when the supply returns faster than pbias
XNclamp vdd limit drive vss sky130_fd_pr__nfet_01v8 L=2 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ small, still sources the whole tail into drive

* pull-up gate damping
* XPcontrol carries about 15 nA, so on its own the gate is a high impedance that turns the pull-up
* into an inductance ringing with the load near 0.65 to 2.5 MHz. The series R-C to vdd holds the
* gate near 16 kOhm at those frequencies with no DC current, and keeps the gate referred to vdd,
* so supply ripple does not reach the pull-up's gate-source voltage.
XRdamp gate damp vss sky130_fd_pr__res_high_po w=0.35 l=16
* about 7.2 pF in 30 um squares
XCdamp1 damp vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdamp2 damp vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdamp3 damp vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdamp4 damp vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* compensation
* zero 8x above crossing
XRZ drive zero vss sky130_fd_pr__res_high_po w=0.35 l=60
* 28 pF in 30 um squares
* The loop's bandwidth sits below what stability needs, which cuts the control's noise at out.
XCC1 zero out sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCC2 zero out sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCC3 zero out sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCC4 zero out sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCC5 zero out sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCC6 zero out sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCC7 zero out sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCC8 zero out sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCC9 zero out sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCC10 zero out sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCC11 zero out sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCC12 zero out sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCC13 zero out sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCC14 zero out sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCC15 zero out sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* vcore filter
* 85 pF in 30 um squares, 75 pF at the low corner
XCF1 inp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCF2 inp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCF3 inp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCF4 inp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCF5 inp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCF6 inp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCF7 inp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCF8 inp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCF9 inp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCF10 inp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCF11 inp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCF12 inp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCF13 inp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCF14 inp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCF15 inp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCF16 inp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCF17 inp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCF18 inp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCF19 inp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCF20 inp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCF21 inp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCF22 inp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCF23 inp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCF24 inp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCF25 inp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCF26 inp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCF27 inp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCF28 inp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCF29 inp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCF30 inp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCF31 inp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCF32 inp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCF33 inp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCF34 inp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCF35 inp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCF36 inp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCF37 inp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCF38 inp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCF39 inp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCF40 inp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCF41 inp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCF42 inp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCF43 inp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCF44 inp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCF45 inp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCF46 inp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCF47 inp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* wire loads
Cwire_tail tail vss 5f
Cwire_mirror mirror vss 3f
Cwire_drive drive vss 5f
Cwire_gate gate vss 5f
Cwire_damp damp vss 2f
Cwire_source1 source1 vss 2f
Cwire_source2 source2 vss 2f
Cwire_feed_copy feed_copy vss 2f
Cwire_control_cascode control_cascode vss 2f
Cwire_zero zero vss 2f
Cwire_bias_p bias_p vss 2f
Cwire_bias_n bias_n vss 2f
Cwire_stack_p stack_p vss 1f
Cwire_stack_n stack_n vss 1f
Cwire_limit limit vss 2f
Cwire_charge charge vss 2f
Cwire_inn inn vss 3f
Cwire_out out vss 10f

.ends vref_buffer

* Reference output buffer

.subckt vref_buffer vdd vss en pbias inp inn out

* enable inverter
XPinvert en_inverted en vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNinvert en_inverted en vss vss sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* holds while en is low
* Each gate of the output stage gets its own switch, since a gate left without current can
* float to a level that turns its device on. The output sources are off through pbias.
XNhold_drive drive en_inverted vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNhold_sense sense en_inverted vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNhold_out out en_inverted vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ out to a defined level for the monitors it feeds

* input tail
* six units, 1.5 uA
XPT1 tail pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPT2 tail pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPT3 tail pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPT4 tail pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPT5 tail pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPT6 tail pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input pair
* W/L 7.6 for weak inversion gm; 190 um2 for offset
* pfet_01v8 in its own well tied to tail. The higher threshold keeps the pair saturated on a fast
* hot part without a bulk at vdd, whose gate-bulk capacitance put supply ripple straight onto vcore.
XPINN mirror inn tail tail sky130_fd_pr__pfet_01v8 L=5 W=38 nf=1 ad=11.02 as=11.02 pd=76.58 ps=76.58
XPINP drive inp tail tail sky130_fd_pr__pfet_01v8 L=5 W=38 nf=1 ad=11.02 as=11.02 pd=76.58 ps=76.58

* mirror load
* The source resistors set the load noise near 4kT/R, well under the pair's. Keep their drop
* near 0.15 V so the pair stays saturated on a fast hot part with inp near 0.21 V.
* lvt at W/L 20 holds the gate near 0.4 V
XNM1 mirror mirror source1 vss sky130_fd_pr__nfet_01v8_lvt L=2 W=40 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XNM2 drive mirror source2 vss sky130_fd_pr__nfet_01v8_lvt L=2 W=40 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
* 200 kOhm each, 0.15 V at 0.75 uA
XRS1 source1 vss vss sky130_fd_pr__res_high_po w=0.69 l=420
XRS2 source2 vss vss sky130_fd_pr__res_high_po w=0.69 l=420

* output stage
* drive near 0.57 V at 3 uA
XNO out drive vss vss sky130_fd_pr__nfet_01v8 L=4 W=24 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
* 24 units, 6 uA
* Feeds the ladder, the core follower on rail and 1 uA of load, and leaves the
* NMOS over 1 uA at slow_cold, code 63.
XPO1 out pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPO2 out pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPO3 out pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPO4 out pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPO5 out pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPO6 out pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPO7 out pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPO8 out pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPO9 out pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPO10 out pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPO11 out pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPO12 out pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPO13 out pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPO14 out pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPO15 out pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPO16 out pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPO17 out pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPO18 out pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPO19 out pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPO20 out pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPO21 out pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPO22 out pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPO23 out pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPO24 out pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* drive clamp
* Holds drive where the output NMOS still carries about twelve times the sense current whenever
* the loop pulls it toward cut-off. Without it the Miller capacitor winds up while out climbs
* back from a brown-out with the NMOS off, and out overshoots. The clamp is off at every code and
* load, since the sense device then carries at least six times the sense current and holds sense
* within 10 mV of vss.
XPsense sense pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt L=16 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ about a tenth of a bias unit, 26 nA at tt
XNsense sense drive vss vss sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ XNO's length at a twelfth of its width
XNclamp vdd sense drive vss sky130_fd_pr__nfet_01v8 L=2 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ small, still sources the whole 1.5 uA tail into drive

* compensation
* zero 4x above crossing
XRZ drive zero vss sky130_fd_pr__res_high_po w=0.35 l=60
* 21 pF, crossing near 30 kHz
XCC1 zero out sky130_fd_pr__cap_mim_m3_1 w=73 l=73
XCC2 zero out sky130_fd_pr__cap_mim_m3_1 w=73 l=73

* vcore filter
* 76 pF at low corner
XCF1 inp vss sky130_fd_pr__cap_mim_m3_1 w=73 l=73
XCF2 inp vss sky130_fd_pr__cap_mim_m3_1 w=73 l=73
XCF3 inp vss sky130_fd_pr__cap_mim_m3_1 w=73 l=73
XCF4 inp vss sky130_fd_pr__cap_mim_m3_1 w=73 l=73
XCF5 inp vss sky130_fd_pr__cap_mim_m3_1 w=73 l=73
XCF6 inp vss sky130_fd_pr__cap_mim_m3_1 w=73 l=73
XCF7 inp vss sky130_fd_pr__cap_mim_m3_1 w=73 l=73
XCF8 inp vss sky130_fd_pr__cap_mim_m3_1 w=73 l=73

* wire loads
Cwire_tail tail vss 5f
Cwire_mirror mirror vss 3f
Cwire_drive drive vss 5f
Cwire_source1 source1 vss 2f
Cwire_source2 source2 vss 2f
Cwire_zero zero vss 2f
Cwire_sense sense vss 2f
Cwire_inn inn vss 3f
Cwire_out out vss 10f
Cwire_en_inverted en_inverted vss 2f

.ends vref_buffer

* Control feeds of unequal size, for the model bench's reader

.subckt vref_startup vdd vss en pbias nbias
XPfeed kick pbias vdd vdd sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1
.ends vref_startup

.subckt vref_buffer vdd vss en pbias inp inn out
XPfeed_copy feed_copy pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt l=16 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPfeed gate pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt L=10 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends vref_buffer

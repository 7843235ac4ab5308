* A buffer without XPfeed_copy, for the model bench's reader

.subckt vref_buffer vdd vss en pbias inp inn out
XPfeed gate pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt L=16 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends vref_buffer

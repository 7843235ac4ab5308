* Threshold-difference reference, top level

.subckt vref vdd vss en out trim0 trim1 trim2 trim3 trim4 trim5
Xenable vdd vss en on off vref_enable
Xstartup vdd vss off pbias nbias vref_startup
Xbias vdd vss on off pbias nbias vref_bias
Xcore vdd vss pbias nbias out vcore vref_core
Xbuffer vdd vss on off pbias vcore fb out vref_buffer
Xtrim vdd vss out fb trim0 trim1 trim2 trim3 trim4 trim5 vref_trim
.ends vref

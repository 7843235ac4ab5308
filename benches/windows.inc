* Live-circuit windows
* A figure is printed only while the bias copy, vcore and out all lie inside these. The out
* window is what the trim corrects, referred to the typical code.
.csparam bias_low=0.125 bias_high=0.5
.csparam vcore_low=0.19 vcore_high=0.29
.csparam out_low=0.684 out_high=0.92

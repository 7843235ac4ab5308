# rodvth datasheet

rodvth is a trimmed 0.8 V voltage reference for the always-on domain of a low-power radio SoC in SKY130
(sky130A). It draws about 6.5 uA from a 1.62 to 1.98 V supply and 0.15 nA at tt when disabled, works from -40 to
85 C, and drives up to 50 pF and 5 uA of DC load. It has no bipolar device. The reference voltage is the sum of two threshold-voltage
differences with opposite temperature coefficients: nfet_01v8 against nfet_01v8_lvt, which falls with
temperature, and pfet_01v8 against pfet_01v8_lvt, which rises. The two pairs are stacked in one core, and a
divider takes b = 0.2 of the PMOS difference, so that the core's output vcore (about 0.24 V) is flat at 27 C. A
two-stage Miller amplifier with a class-AB output stage scales vcore by about 3.3 to out through a 64-tap
res_high_po ladder, and six static trim pins select the tap.

The core is drawn and extracted. The start-up, bias, buffer and trim blocks are schematic transistors with
estimated wire loads.

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd | supply | 1.62 to 1.98 V |
| vss | ground | |
| en | input | enable, active high, static CMOS levels |
| out | output | 0.8 V after trim, up to 50 pF and 5 uA of DC load to vss, pulled to vss while en is low |
| trim0 to trim5 | input | trim code, trim5 the most significant bit, static CMOS levels |

The enable and trim pins have no pull resistor, because a pull device would draw current from the coin cell. You must drive
every pin to vss or vdd, for example from fuses or an always-on register. Code 32 (trim5 high, the others low) is
the typical code. The output rises with the code.

## Operating conditions

| Condition | Least | Greatest | Unit |
|---|---|---|---|
| Supply, vdd | 1.62 | 1.98 | V |
| Die temperature | -40 | 85 | C |
| Load capacitance on out | 2 | 50 | pF |
| DC load current from out | 0 | 5 | uA |
| Supply ramp time at power-up, as tested | 10 | | us |

Below about 1.35 V of supply out falls out of regulation (the supply curve below). Every figure in this datasheet
holds only inside these conditions.

## Enable

With en low every branch of the reference is off and out is held at vss by a switch, so the supply current falls
to leakage. Every gate of the output stage and every bias node of its control is held by its own switch, and the
start-up's pull-up chain is opened. When en rises the bias starts from its zero-current state, as at power-up, and out
settles as the table gives. The figures come from the enable bench in the CI run that the performance table names,
each the worst over the bench's cases (en raised with the supply up, during the supply ramp, at 1.62 V and after a
10 us low pulse). You can raise en before the supply has settled, or together with it. en may come
from a domain that is still ramping, since a high en during the ramp only starts the reference once the supply
allows.

| Enable figure | tt | slow_cold | fast_hot | Limit |
|---|---|---|---|---|
| Supply current with en low | 0.15 nA | 0.07 nA | 11.3 nA | 1 nA at tt, 100 nA at every corner |
| out with en low | 0.06 mV | 0.09 mV | 0.06 mV | at most 10 mV |
| out within 1% after en rises | 149 us | 230 us | 120 us | at most 500 us |
| Overshoot after en rises | 0% | 1.15% | below 0.001% | at most 2% |
| out below 80 mV after en falls, 50 pF and 1 uA | 0.59 us | 0.82 us | 0.35 us | at most 100 us |

## Performance

The table is build/signoff/vref/spec/table.md, as signoff wrote it, from the run of `.ci/run` on a clean clone of
commit 5ba8367 on 2026-12-25. `signoff run signoff/vref.toml` ended SIGNOFF OPEN there: every row of the
specification was met, one project row (the ptop cascodes' headroom) was missed and stands in signoff/pending, and
all six planted faults of signoff/vref.toml were caught. Every figure comes from the whole circuit with the drawn
core extracted by Magic (capacitance only) and the start-up, bias, buffer and trim blocks as schematic transistors
with estimated wire loads, which is why signoff's status reads "on the schematic". The two model rows compare the
behavioural model below with that netlist. Worst is the worst over the typical (tt), slow and cold (slow_cold: ss,
-40 C, 1.62 V, high R and C) and fast and hot (fast_hot: ff, 85 C, 1.98 V, low R and C) corners, and for the trim
rows the mean plus or minus 3 sigma of 30 mismatch samples at each corner. The rows from "Die temperature at the
trim bench's trim point" down are the project's own.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Supply current at 1.8 V and 27 C, load current excluded | at most 10 | 6.4527 | uA | tt | 6.4527 | 6.4527 | met on the schematic |
| Output at the typical trim code, typical corner | at least 0.772, at most 0.828 | 0.80067 | V | tt | 0.80067 | 0.80067 | met on the schematic |
| Output at the typical trim code lies within what the trim corrects, 14.6% low to 15.0% high | at least 0.684, at most 0.92 | 0.73137 | V | slow_cold | 0.73137 | 0.86986 | met on the schematic |
| Box-method temperature coefficient, -40 to 85 C, typical trim code | at most 200 | 14.264 | ppm/C | fast_hot | 6.8799 | 14.264 | met on the schematic |
| Box-method temperature coefficient, stretch goal | at most 100 | 14.264 | ppm/C | fast_hot | 6.8799 | 14.264 | met on the schematic (stretch) |
| Integrated output noise, 100 Hz to 100 kHz, 50 pF load | at most 80 | 65.513 | uVrms | tt | 61.209 | 65.513 | met on the schematic |
| Integrated output noise, stretch goal | at most 40 | 65.513 | uVrms | tt | 61.209 | 65.513 | missed on the schematic (stretch) |
| Highest output over -40 to 85 C and 1.62 to 1.98 V after trim at 27 C and 1.8 V, mean + 3 sigma | at most 0.828 | 0.80626 | V | slow_cold, 3sigma of 30 samples | 0.79665 | 0.80626 | met on the schematic |
| Lowest output over -40 to 85 C and 1.62 to 1.98 V after trim at 27 C and 1.8 V, mean - 3 sigma | at least 0.772 | 0.79571 | V | slow_cold, 3sigma of 30 samples | 0.79571 | 0.80347 | met on the schematic |
| Output at the typical trim code, 27 C and 1.8 V, before trim, mean +- 3 sigma | no limit | 0.78722 | V | tt, 3sigma of 30 samples | 0.71848 | 0.88489 | measured on the schematic (stretch) |
| Supply rejection at 10 kHz, 2 pF load | at least 30 | 50.038 | dB | slow_cold | 50.038 | 58.809 | met on the schematic |
| Buffer loop phase margin, 2 pF to 50 pF load | at least 45 | 93.818 | deg | slow_cold cload=50p | 93.818 | 94.363 | met on the schematic |
| Output within 1% of its final value after a 10 us supply ramp | at most 500 | 189.47 | us | slow_cold | 132.84 | 189.47 | met on the schematic |
| Bias current within 1% of its final value after a 10 us supply ramp | at most 500 | 33.408 | us | slow_cold | 16.641 | 33.408 | met on the schematic |
| Largest output difference, model against transistors | at most 2 | 0.13993 | mV | fast_hot | 0.073307 | 0.13993 | met on the schematic |
| Integrated noise difference, model against transistors | at most 2 | 0.069048 | dB | fast_hot | 0.034377 | 0.069048 | met on the schematic |
| Die temperature at the trim bench's trim point | at least 26.9, at most 27.1 | 27 | C | tt | 27 | 27 | met on the schematic |
| Supply at the trim bench's trim point | at least 1.799, at most 1.801 | 1.8 | V | tt | 1.8 | 1.8 | met on the schematic |
| Die temperature at the noise bench's trim point | at least 26.9, at most 27.1 | 27 | C | tt | 27 | 27 | met on the schematic |
| Supply at the noise bench's trim point | at least 1.799, at most 1.801 | 1.8 | V | tt | 1.8 | 1.8 | met on the schematic |
| Die temperature at the supply-rejection bench's trim point | at least 26.9, at most 27.1 | 27 | C | tt | 27 | 27 | met on the schematic |
| Supply at the supply-rejection bench's trim point | at least 1.799, at most 1.801 | 1.8 | V | tt | 1.8 | 1.8 | met on the schematic |
| Least drain-source voltage of the nsum sink over -40 to 85 C and 1.62 to 1.98 V, in thermal voltages at each temperature, every sample | at least 4 | 4.6564 | UT | slow_cold sample 21 | 4.6564 | 5.2939 | met on the schematic |
| Least drain-source voltage of the four ptop cascodes over -40 to 85 C and 1.62 to 1.98 V, in thermal voltages at each temperature, every sample | at least 4 | 1.6038 | UT | fast_hot sample 11 | 1.6038 | 6.8669 | missed on the schematic |
| Output change over 1.62 to 1.98 V at 27 C, trimmed code, magnitude | at most 1 | 0.058333 | mV/V | slow_cold | 0.033333 | 0.058333 | met on the schematic |
| Supply rejection at 1 kHz, 2 pF load | at least 55 | 64.032 | dB | fast_hot | 64.032 | 78.596 | met on the schematic |
| Least current of the output sink over codes 0, 32 and 63 and 0 or 1 uA of load | at least 1 | 1.1148 | uA | slow_cold | 1.1148 | 1.561 | met on the schematic |
| Output change from no load to 1 or 5 uA of DC load at the same code, codes 0, 32 and 63, magnitude | at most 1 | 0.057603 | % | fast_hot | 0.019029 | 0.057603 | met on the schematic |
| Supply current at 1.8 V and 27 C, load current excluded | at most 6.5 | 6.4527 | uA | tt | 6.4527 | 6.4527 | met on the schematic |
| Integrated output noise, 100 Hz to 100 kHz, 50 pF load | at most 70 | 65.513 | uVrms | tt | 61.209 | 65.513 | met on the schematic |
| Injector gate drive above its threshold once the bias runs, negative when off | at most -200 | -451.94 | mV | fast_hot | -626.05 | -451.94 | met on the schematic |
| Start-up pull-up current from vdd once the bias runs | at most 50 | 36.094 | nA | fast_hot | 0.85752 | 36.094 | met on the schematic |
| Largest output overshoot above its final value over a supply dip to 0, 0.3, 0.5, 0.9 or 1.2 V for 50 us, or a 50 us output short, from the start of the event on | at most 2 | 0.92667 | % | slow_cold | 0.32284 | 0.92667 | met on the schematic |
| Output within 1% of its final value after the end of the same events | at most 500 | 166.1 | us | slow_cold | 106.1 | 166.1 | met on the schematic |
| Supply current with en low, averaged over 50 us of a transient after the supply ramp | at most 1 | 0.15279 | nA | tt | 0.15279 | 0.15279 | met on the schematic |
| Supply current with en low, averaged over 50 us of a transient after the supply ramp | at most 100 | 11.337 | nA | fast_hot | 0.070302 | 11.337 | met on the schematic |
| Output magnitude with en low, before en first rises and 100 us after it falls | at most 10 | 0.086083 | mV | slow_cold | 0.055829 | 0.086083 | met on the schematic |
| Output within 1% of its final value after en rises: supply up, during the supply ramp, after a 10 us low pulse, and at 1.62 V | at most 500 | 230.47 | us | slow_cold | 119.53 | 230.47 | met on the schematic |
| Largest output overshoot above its final value after en rises, over the same cases | at most 2 | 1.1482 | % | slow_cold | 0 | 1.1482 | met on the schematic |
| Time from en falling to out below 80 mV, with 50 pF and 1 uA of load | at most 100 | 0.81541 | us | slow_cold | 0.34577 | 0.81541 | met on the schematic |

## Typical curves

The plots come from `make plots`, which runs the curve benches of design/vref_design.toml and the model at the
three corners, and draws them with scripts/datasheet_plots.py. Each plot names its command, its netlist and its
commit in its footer. The figures quoted in this section and in the next come from that run, at commit 12e7624
with the drawn core extracted. Its working tree differed from the commit in documents only, so the footers read
12e7624-dirty.

![Output against temperature](datasheet_temperature.png)

Each curve is the change of out from its 27 C value. Trimmed at 27 C and 1.8 V, the box coefficient is at most
18.2 ppm/C at fast_hot, 10.3 ppm/C at tt and 6.6 ppm/C at slow_cold.

![Output against supply](datasheet_supply.png)

At the trimmed code the output changes by at most 0.29 mV/V over 1.62 to 1.98 V (fast_hot). It is within 1% of
its value at 1.8 V above 1.33 to 1.37 V of supply, and the 1% point is the same at codes 0 and 63 at each corner.

![Output noise density](datasheet_noise.png)

The solid lines are the transistors' .noise estimate at the trimmed code with 50 pF, and the dashed lines are the
model at the same code. Flicker noise sets the slope at low frequency. The integrated noise is 65.5 uVrms at tt,
61.2 uVrms at slow_cold and 68.3 uVrms at fast_hot.

![Trim transfer](datasheet_trim.png)

One code step moves out by 2.9 to 5.3 mV at tt, and by 2.7 to 5.8 mV over the three corners.

![Start-up](datasheet_startup.png)

From a 10 us supply ramp, out is within 1% of its final value after at most 189 us (slow_cold). The bias copy
settles within 33 us.

## Trimming in production

The trim corrects 14.6% low to 15.0% high of the code-32 output. One code step moves out by 0.485% on average,
from 0.415% of out at code 0 to 0.572% at code 63, because the ladder's taps are equally spaced in ratio and out
is vcore divided by that ratio. Trim each part once, at 27 C and 1.8 V, with the same search that the trim, noise
and supply-rejection benches use:

1. Start from code 0 and try the bits from trim5 down to trim0. Keep a bit when out is still below 0.8 V with it
   set.
2. Compare the code found with the next code up, and keep whichever lands nearer to 0.8 V.

That takes at most eight measurements of out, each after out has settled. The residual error at the trim point
is at most half a step, 1.7 to 2.3 mV.

## Accuracy budget and spread

The spread figures come from the behavioural model with 500 mismatch samples (seeds 1 to 500) at each corner, from
`make model` in the same run as the plots, at commit 12e7624. The 30-sample transistor figures beside them come
from the trim bench in the CI run that the performance table names.

| Figure | tt | slow_cold | fast_hot | Source |
|---|---|---|---|---|
| Untrimmed out at code 32, mean | 0.8004 V | 0.7313 V | 0.8684 V | model |
| Untrimmed out at code 32, sigma | 4.17 mV | 4.11 mV | 4.26 mV | model |
| Untrimmed out at code 32, sigma | 4.87 mV | 4.73 mV | 4.96 mV | extracted core, 30 samples |
| Trimmed out, -40 to 85 C, 1.62 to 1.98 V, mean - 3 sigma to mean + 3 sigma | 0.7966 to 0.8044 V | 0.7962 to 0.8040 V | 0.7968 to 0.8049 V | model |
| The same | 0.7971 to 0.8060 V | 0.7957 to 0.8063 V | 0.7963 to 0.8052 V | extracted core, 30 samples |
| Trim codes over the samples | 28 to 36 | 46 to 54 | 11 to 18 | model |

The process corners move out at code 32 by -8.6% (slow_cold) and +8.5% (fast_hot). With 3 sigma of mismatch on
top, slow_cold needs 11.3% of upward trim against the 15.0% available, and fast_hot 9.2% of downward trim against
14.6%. The model's trimmed spread is narrower than the transistors'. Its mismatch moves out by the same amount at
every temperature, apart from the 1/T scaling of its current terms, so it leaves out the change of temperature
coefficient that mismatch makes. Note also that a sigma taken from 30 samples is itself uncertain by about 13%.

Without mismatch, the trimmed error has three parts (model, at each corner's own code):

| Part | tt | slow_cold | fast_hot |
|---|---|---|---|
| Trim code | 32 | 50 | 14 |
| Residual at 27 C and 1.8 V | +0.72 mV | +0.88 mV | -0.89 mV |
| Temperature, -40 to 85 C | 0 to +1.03 mV | -0.16 to +0.44 mV | -0.08 to +1.82 mV |
| Supply, 1.62 to 1.98 V | +-0.01 mV | +-0.01 mV | +-0.01 mV |

The mismatch budget at tt gives each term's shift of out at 27 C, 1.8 V and code 32 when that term alone is at
+3 sigma (the kit's Pelgrom figures for the stated area):

| Term | Devices | 3-sigma shift of out |
|---|---|---|
| Buffer input pair | 2 x pfet_01v8 W38 L5 | -6.10 mV |
| NMOS pair feed | 2 pfet_01v8_lvt units W2 L8 | +5.41 mV |
| Buffer mirror load | 2 x nfet_01v8_lvt W40 L2 | -5.08 mV |
| PMOS pair diode | 2 pfet_01v8_lvt units W4 L5 | -3.50 mV |
| PMOS pair feed | 4 pfet_01v8_lvt units W2 L8 | -3.37 mV |
| NMOS pair follower | 14 nfet_01v8_lvt units W2 L10 | -3.31 mV |
| NMOS pair diode | 5 nfet_01v8 units W2 L10 | -2.13 mV |
| Ladder, every segment | res_high_po w1.41 | +1.88 mV |
| nsum sink | 8 nfet_01v8 units W4 L20 | +1.73 mV |
| b divider, below and above vcore | res_high_po w0.35 l140 | +1.51, -0.75 mV |
| PMOS pair follower | 4 pfet_01v8 units W4 L5 | +1.33 mV |
| Buffer load resistors | res_high_po w0.69 l630 | -0.96 mV |
| psum sink | 3 nfet_01v8 units W4 L20 | +0.74 mV |
| Bias block | 1 and 8 nfet_01v8 W2 L8, 2 pfet_01v8_lvt W2 L8 | +0.32, +0.62 mV |
| Root sum of squares | | 12.0 mV |

The buffer's mirror load carries the class-AB control's current as well as half the tail, so its devices run at
0.48 uA against the input pair's 0.36 uA, and their threshold mismatch reaches the input with a larger gain than in
the class-A stage, where the term was 2.85 mV.
The 1.41 um ladder's contact heads raise its term from 0.38 mV to 1.88 mV (doc/ladder_width.md).

## Noise

The integrated output noise from 100 Hz to 100 kHz with 50 pF is 65.5 uVrms at tt and 61.2 uVrms at
slow_cold (extracted core, .noise, in the CI run), inside the specification's 80 uVrms and the project's 70 uVrms,
and above the 40 uVrms stretch goal. By block, the noise bench's contributors at tt give 48.0 uVrms from the
buffer, 35.1 uVrms from the core, 21.3 uVrms from the bias block and 17.5 uVrms from the trim ladder, and the
largest single device is the class-AB control's XNcontrol (18.8 uVrms), just above each device of the input pair
(18.4 uVrms). The model splits the noise by block run instead: at code 32 and tt the core run (with its own bias
copy) gives 34.7 uVrms, and the buffer run (buffer, ladder and their bias copy) 55.1 uVrms (`make model`, commit
12e7624).

The buffer's loop crosses unity gain at 9.2 to 12.5 kHz at tt, over codes 0, 32 and 63 and loads of 2 to 50 pF,
and at 7.5 to 16.4 kHz over the three corners, with at least 93.8 degrees of phase margin (stability bench, CI
run). Above the crossing the output noise follows the open loop.

## Behavioural model

model/vref_model.py follows the architecture's equations:

- vcore = nsum(T) + b dVP(T) + s_rail (out - 0.8 V) + s_vdd (vdd - 1.8 V), with nsum and dVP fitted as cubics in
  temperature.
- r(code) = (R_bottom + (63 - code) R_unit) / R_total, with R_bottom and R_unit relative to R_total fitted as
  quadratics in temperature.
- fb = vcore - Vos - out / A, so out = (vcore(out) - Vos) / (r(code) + 1 / A), solved by iteration because the
  core's rail hangs on out.
- The output noise density is |T|^2 (|H|^2 S_core + S_buffer), where S_core is the core's open-circuit density at
  vcore, H = 1 / (1 + Z_core Y_in) is the vcore filter formed by the core's source impedance and the buffer's input
  admittance, S_buffer is the buffer and ladder's own output density, and T = A / (1 + r A) is the loop's
  closed-loop gain at the chosen code.
- A mismatch sample draws each device group's threshold offset and each resistor's error from the kit's Pelgrom
  figures with a fixed seed, and turns them into shifts of nsum, dVP, b, Vos and the ladder's ratios to first
  order. The core's gm/Id values come from replicas at each branch's current, and the buffer's from its own input
  devices.

The model bench, `model` in signoff/vref.toml, takes every parameter from block runs at the corner that it is
given. It runs the core with rail held at 0.65, 0.8 and 0.95 V over six temperatures, the ladder at every code,
the buffer in its loop with its input driven at vcore, and then the whole circuit at codes 0, 32 and 63 over the
same temperatures and for .noise. Every block run carries its own bias and start-up and the load that it sees in
the reference. The bench prints model.vout_error_mv, the largest difference in out between the model and the
transistors, and model.noise_error_db, the difference in integrated noise. In the CI run they were at most
0.140 mV and 0.069 dB, both at fast_hot, against the specification's 2 mV and 2 dB. With trim pins 4 and 5
swapped at the top level, a planted fault that no block run sees, the same bench read 57.8 mV at tt and
63.1 mV at fast_hot in that run, and at slow_cold out at code 32 left its window, so the bench printed no figure.

The model holds only at no DC load, and at codes other than 32 it scales the buffer and ladder's noise by the
loop gain alone. Its mismatch terms are first-order. You can run it on any model bench run:

    make model
    python3 model/vref_model.py build/signoff/model/spec/model/tt/model_parameters.json --samples 500

## Layout

![The drawn core](vref_core_layout.png)

The core is 11716 um2 with 812 fF of extracted wiring capacitance, drawn common-centroid with dummies by
layout/vref_core.tcl (doc/vref_core_layout.md). The buffer, trim ladder, bias and start-up are not drawn.

## Logic

The reference has no logic. The trim code is set on pins, so there is no RTL, no Icarus reset test and no OpenROAD
flow.

## Open items

The ptop cascodes of the core have less than 4 thermal voltages of drain-source voltage at -40 C on a typical or
fast part: 3.18 UT at tt and 1.60 UT at fast_hot, the least over 30 samples in the CI run (doc/failures.md). The
core meets every row of the specification with them, and the row waits for the core to be drawn again. On a copy
of the schematic core, a pfet_01v8_lvt cascode reference kept the cascodes at 12.3 UT or more over 30 samples at
fast_hot, at some cost in temperature coefficient.

A supply dip below the operating range restarts the reference. After a 50 us dip to 0.9 V, out falls as far as
77.0% below its final value once the supply is back at slow_cold, 14.6% at tt and 12.4% at fast_hot, and it is
within 1% again 137 us after that dip at slow_cold, and at most 166 us after any of the brown-out bench's events,
inside the row's 500 us. Its overshoot over the whole event stays at most 0.93% (brownout bench, CI run).

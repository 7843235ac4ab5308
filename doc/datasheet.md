# rodvth datasheet

rodvth is a trimmed 0.8 V voltage reference for the always-on domain of a low-power radio SoC in SKY130
(sky130A). It draws about 6.5 uA from a 1.62 to 1.98 V supply and 0.15 nA at tt when disabled, works from -40 to
85 C, and drives up to 50 pF and 5 uA of DC load. It has no bipolar device. The reference voltage is the sum of two threshold-voltage
differences with opposite temperature coefficients: nfet_01v8 against nfet_01v8_lvt, which falls with
temperature, and pfet_01v8 against pfet_01v8_lvt, which rises. The two pairs are stacked in one core, and a
divider takes b = 0.2 of the PMOS difference, so that the core's output vcore (about 0.24 V) is flat at 27 C. A
two-stage Miller amplifier with a class-AB output stage scales vcore by about 3.3 to out through a 64-tap
res_high_po ladder, and six static trim pins select the tap.

The core is drawn and extracted. The enable, start-up, bias, buffer and trim blocks are schematic transistors with
estimated wire loads.

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd | supply | 1.62 to 1.98 V |
| vss | ground | |
| en | input | enable, active high, a Schmitt input with a deglitch of about 1 us |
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
| DC load current from out, static | 0 | 5 | uA |
| Supply ramp time at power-up, as tested | 10 | | us |

Below about 1.35 V of supply out falls out of regulation (the supply curve below). Every figure in this datasheet
holds only inside these conditions, and a figure that names its load holds at that load alone.

The DC load is meant to be static. A load switched on while the part runs pulls out down by more than the trimmed
accuracy on small load capacitance until the loop recovers, so connect it before en rises where that matters.

## Enable

With en low every branch of the reference is off and out is held at vss by a switch, so the supply current falls
to leakage. en enters one input block shared by the start-up, the bias and the buffer: an RC filter of about
0.9 MOhm and 1.8 pF and a Schmitt trigger with long devices, whose thresholds lie at 0.58 to 0.62 of the supply
rising and 0.39 to 0.46 falling over the three corners, so a slow or noisy en never leaves the part half on. A low
pulse on en shorter than about 1.3 us at tt (up to 2.4 us over the corners) never reaches the blocks; a longer one
turns the part off, and it restarts from its zero-current state as at power-up. When the part turns off, the
pull-up's gate is held before drive is grounded, so out never rises.

When en rises the bias starts from its zero-current state, as at power-up, and out settles as the table gives. You
can raise en before the supply has settled, or together with it. The figures come from the enable bench in the
CI run that the performance table names; settling and overshoot are the worst over en raised with the supply up,
during the supply ramp, at 1.62 V and after a 10 us low pulse, and the peaks after en falls are the worst of 2 and
50 pF with 1 uA of load.

| Enable figure | tt | slow_cold | fast_hot | Limit |
|---|---|---|---|---|
| Supply current with en low | 0.16 nA | 0.08 nA | 10.7 nA | 1 nA at tt, 100 nA at every corner |
| out with en low | 0.001 mV | 0.002 mV | 0.014 mV | at most 10 mV |
| out within 1% after en rises | 152 us | 261 us | 122 us | at most 500 us |
| Overshoot after en rises | 0.03% | 0.33% | below 0.001% | at most 2% |
| out below 80 mV after en falls, 50 pF and 1 uA | 2.1 us | 2.9 us | 1.6 us | at most 100 us |
| out's peak after en falls, above its level before | 0.003% | 0.002% | 0.001% | at most 2% |
| out's peak after a 0.1 and a 1 us low pulse on en | 0% | 0% | 0% | at most 2% |
| Supply current with en held at 0.3 of the supply | 0.012 uA | 0.0005 uA | 0.093 uA | at most 1 uA |
| out with en held at 0.7 of the supply, against en at the supply | 0.00004% | 0.00003% | 0.00003% | within 0.1% |
| Largest supply current while en ramps over 1 ms and back, at a 0.5 us step, not resolved | 48 uA | 58 uA | 55 uA | printed only |

## Performance

The table is build/signoff/vref/spec/table.md, as signoff wrote it, from the run of `.ci/run` on a clean clone of
commit d35b2db on 2026-12-25, with the load of the three supply-rejection rows and of the start-up row added to
their names. `signoff run signoff/vref.toml` ended SIGNOFF PASS there: every row of the specification and every
project row was met, the supply-rejection rows with no DC load, and all ten planted faults
of signoff/vref.toml were caught. Every figure comes from the whole circuit with the drawn core extracted by Magic
(capacitance only) and the enable, start-up, bias, buffer and trim blocks as schematic transistors with estimated
wire loads, which is why signoff's status reads "on the schematic". The two model rows compare the behavioural
model below with that netlist. Worst is the worst over the typical (tt), slow and cold (slow_cold: ss, -40 C,
1.62 V, high R and C) and fast and hot (fast_hot: ff, 85 C, 1.98 V, low R and C) corners, and for the trim rows the
mean plus or minus 3 sigma of 30 mismatch samples at each corner; rows marked with a sample take every one of 30
samples. The rows from "Die temperature at the trim bench's trim point" down are the project's own.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Supply current at 1.8 V and 27 C, load current excluded | at most 10 | 6.4658 | uA | tt | 6.4658 | 6.4658 | met on the schematic |
| Output at the typical trim code, typical corner | at least 0.772, at most 0.828 | 0.80366 | V | tt | 0.80366 | 0.80366 | met on the schematic |
| Output at the typical trim code lies within what the trim corrects, 14.6% low to 15.0% high | at least 0.684, at most 0.92 | 0.8741 | V | fast_hot | 0.73379 | 0.8741 | met on the schematic |
| Box-method temperature coefficient, -40 to 85 C, typical trim code | at most 200 | 18.872 | ppm/C | fast_hot | 14.377 | 18.872 | met on the schematic |
| Box-method temperature coefficient, stretch goal | at most 100 | 18.872 | ppm/C | fast_hot | 14.377 | 18.872 | met on the schematic (stretch) |
| Integrated output noise, 100 Hz to 100 kHz, 50 pF load | at most 80 | 68.009 | uVrms | tt | 63.009 | 68.009 | met on the schematic |
| Integrated output noise, stretch goal | at most 40 | 68.009 | uVrms | tt | 63.009 | 68.009 | missed on the schematic (stretch) |
| Highest output over -40 to 85 C and 1.62 to 1.98 V after trim at 27 C and 1.8 V, mean + 3 sigma | at most 0.828 | 0.8061 | V | fast_hot, 3sigma of 30 samples | 0.79742 | 0.8061 | met on the schematic |
| Lowest output over -40 to 85 C and 1.62 to 1.98 V after trim at 27 C and 1.8 V, mean - 3 sigma | at least 0.772 | 0.79564 | V | slow_cold, 3sigma of 30 samples | 0.79564 | 0.80367 | met on the schematic |
| Output at the typical trim code, 27 C and 1.8 V, before trim, mean +- 3 sigma | no limit | 0.79159 | V | tt, 3sigma of 30 samples | 0.72207 | 0.88236 | measured on the schematic (stretch) |
| Supply rejection at 10 kHz, 2 pF load, no DC load | at least 30 | 43.03 | dB | slow_cold | 43.03 | 55.925 | met on the schematic |
| Buffer loop phase margin, 2 pF to 50 pF load | at least 45 | 92.031 | deg | fast_hot cload=50p | 92.031 | 93.868 | met on the schematic |
| Output within 1% of its final value after a 10 us supply ramp, 1 uA through a resistor on 50 pF | at most 500 | 267.11 | us | slow_cold | 126.76 | 267.11 | met on the schematic |
| Bias current within 1% of its final value after a 10 us supply ramp | at most 500 | 22.682 | us | tt | 17.358 | 22.682 | met on the schematic |
| Largest output difference, model against transistors | at most 2 | 0.15738 | mV | fast_hot | 0.086026 | 0.15738 | met on the schematic |
| Integrated noise difference, model against transistors | at most 2 | 0.039007 | dB | slow_cold | 0.00039511 | 0.039007 | met on the schematic |
| Die temperature at the trim bench's trim point | at least 26.9, at most 27.1 | 27 | C | tt | 27 | 27 | met on the schematic |
| Supply at the trim bench's trim point | at least 1.799, at most 1.801 | 1.8 | V | tt | 1.8 | 1.8 | met on the schematic |
| Die temperature at the noise bench's trim point | at least 26.9, at most 27.1 | 27 | C | tt | 27 | 27 | met on the schematic |
| Supply at the noise bench's trim point | at least 1.799, at most 1.801 | 1.8 | V | tt | 1.8 | 1.8 | met on the schematic |
| Die temperature at the supply-rejection bench's trim point | at least 26.9, at most 27.1 | 27 | C | tt | 27 | 27 | met on the schematic |
| Supply at the supply-rejection bench's trim point | at least 1.799, at most 1.801 | 1.8 | V | tt | 1.8 | 1.8 | met on the schematic |
| Least drain-source voltage of the nsum sink over -40 to 85 C and 1.62 to 1.98 V, in thermal voltages at each temperature, every sample | at least 4 | 4.675 | UT | slow_cold sample 27 | 4.675 | 5.3134 | met on the schematic |
| Least drain-source voltage of the four ptop cascodes over -40 to 85 C and 1.62 to 1.98 V, in thermal voltages at each temperature, every sample | at least 4 | 8.4834 | UT | fast_hot sample 25 | 8.4834 | 11.462 | met on the schematic |
| Least drain-source voltage of the class-AB control's XNcontrol over -40 to 85 C and 1.62 to 1.98 V, in thermal voltages at each temperature, every sample | at least 4 | 6.3589 | UT | slow_cold sample 6 | 6.3589 | 6.8889 | met on the schematic |
| Output change over 1.62 to 1.98 V at 27 C, trimmed code, magnitude | at most 1 | 0.13611 | mV/V | slow_cold | 0.019444 | 0.13611 | met on the schematic |
| Supply rejection at 1 kHz, 2 pF load, no DC load | at least 55 | 58.474 | dB | slow_cold | 58.474 | 75.717 | met on the schematic |
| Least current of the output sink over codes 0, 32 and 63 and 0 or 1 uA of load | at least 1 | 1.1497 | uA | slow_cold | 1.1497 | 1.879 | met on the schematic |
| Output change from no load to 1 or 5 uA of DC load at the same code, codes 0, 32 and 63, magnitude | at most 1 | 0.071041 | % | fast_hot | 0.022287 | 0.071041 | met on the schematic |
| Least buffer loop gain margin over every -180 degree crossing, codes 0, 32 and 63, 0, 1 and 5 uA of DC load | at least 10 | 36.838 | dB | slow_cold cload=2p | 36.838 | 41.612 | met on the schematic |
| Ring left on out, peak to peak, 100 to 120 us after a 0 to 1 uA or 0 to 5 uA load step on 2, 10 or 50 pF, code 32 | at most 1 | 0.14962 | mV | slow_cold | 0.022197 | 0.14962 | met on the schematic |
| Least supply rejection from 10 Hz to 10 MHz, 2 pF load, no DC load, en and trim pins following the supply | at least 20 | 26.014 | dB | slow_cold | 26.014 | 32.016 | met on the schematic |
| Supply current at 1.8 V and 27 C, load current excluded, every one of 30 mismatch samples | at most 7 | 6.8181 | uA | tt sample 5 | 6.2681 | 6.8181 | met on the schematic |
| Output sink current at code 63 with 1 uA of load, every one of 30 mismatch samples | at least 1 | 1.0823 | uA | slow_cold sample 14 | 1.0823 | 2.0482 | met on the schematic |
| Supply current at 1.8 V and 27 C, load current excluded | at most 6.5 | 6.4658 | uA | tt | 6.4658 | 6.4658 | met on the schematic |
| Integrated output noise, 100 Hz to 100 kHz, 50 pF load | at most 70 | 68.009 | uVrms | tt | 63.009 | 68.009 | met on the schematic |
| Injector gate drive above its threshold once the bias runs, negative when off | at most -200 | -451.94 | mV | fast_hot | -626.05 | -451.94 | met on the schematic |
| Start-up pull-up current from vdd once the bias runs | at most 50 | 36.094 | nA | fast_hot | 0.85752 | 36.094 | met on the schematic |
| Largest output overshoot above its final value over a supply dip to 0, 0.3, 0.5, 0.9 or 1.2 V for 50 us, or a 50 us output short, from the start of the event on | at most 2 | 0.47617 | % | slow_cold | 0.14953 | 0.47617 | met on the schematic |
| Output within 1% of its final value after the end of the same events | at most 500 | 251.67 | us | slow_cold | 109.99 | 251.67 | met on the schematic |
| Supply current with en low, averaged over 50 us of a transient after the supply ramp | at most 1 | 0.15868 | nA | tt | 0.15868 | 0.15868 | met on the schematic |
| Supply current with en low, averaged over 50 us of a transient after the supply ramp | at most 100 | 10.65 | nA | fast_hot | 0.075485 | 10.65 | met on the schematic |
| Output magnitude with en low, before en first rises and 100 us after it falls | at most 10 | 0.013793 | mV | fast_hot | 0.0014961 | 0.013793 | met on the schematic |
| Output within 1% of its final value after en rises: supply up, during the supply ramp, after a 10 us low pulse, and at 1.62 V | at most 500 | 261.62 | us | slow_cold | 121.53 | 261.62 | met on the schematic |
| Largest output overshoot above its final value after en rises, over the same cases | at most 2 | 0.33173 | % | slow_cold | 0.00021557 | 0.33173 | met on the schematic |
| Time from en falling to out below 80 mV for the rest of a 200 us run, with 50 pF and 1 uA of load, nan if out is still above it at the end | at most 100 | 2.886 | us | slow_cold | 1.6435 | 2.886 | met on the schematic |
| Output peak after en falls, above its highest level in the 5 us before, 2 and 50 pF with 1 uA of load | at most 2 | 0.0029366 | % | tt | 0.00060634 | 0.0029366 | met on the schematic |
| Output peak over 300 us after a 0.1 us and after a 1 us low pulse on en, above its highest level in the 5 us before, 2 and 50 pF | at most 2 | 0 | % | tt | 0 | 0 | met on the schematic |
| Supply current with en held at 0.3 of the supply after the part was on, 150 to 200 us after en drops there | at most 1 | 0.092592 | uA | fast_hot | 0.00046503 | 0.092592 | met on the schematic |
| Output magnitude with en held at 0.3 of the supply, over the same window | at most 10 | 0.01316 | mV | fast_hot | 0.00081963 | 0.01316 | met on the schematic |
| Output with en raised to 0.7 of the supply against en raised to the supply, 599 us after the edge, magnitude | at most 0.1 | 3.7329e-05 | % | tt | 2.7256e-05 | 3.7329e-05 | met on the schematic |

With 5 uA of DC load at slow_cold the rejection at 1 kHz and the least rejection from 10 Hz to 10 MHz fail the
project's 55 dB and 20 dB limits, and every rejection figure falls as the DC load rises.

## Typical curves

The plots come from `make plots` at commit a2a34a2, which ran the curve benches of design/vref_design.toml and the
model at the three corners, and from the supply curve's bench run again at commit fccdfe4 after its sweep was
mended (the design failures, supply curve read a stale point); the circuits are the same at both commits. They
were drawn from those runs by `scripts/datasheet_plots.py --read`, and each footer names the
command, the netlist and the commit at drawing time, ca3f777-dirty, whose working tree differed in documents only.
The figures quoted in this section and in the next come from those runs, with the drawn core extracted.

![Output against temperature](datasheet_temperature.png)

Each curve is the change of out from its 27 C value. Trimmed at 27 C and 1.8 V, the box coefficient is at most
23.1 ppm/C at fast_hot, 14.8 ppm/C at tt and 7.9 ppm/C at slow_cold.

![Output against supply](datasheet_supply.png)

At the trimmed code the output changes by at most 0.14 mV/V over 1.62 to 1.98 V (slow_cold). It is within 1% of
its value at 1.8 V above 1.33 to 1.36 V of supply, and the 1% point moves by at most 10 mV between codes 0, 32
and 63 at each corner.

![Output noise density](datasheet_noise.png)

The solid lines are the transistors' .noise estimate at the trimmed code with 50 pF, and the dashed lines are the
model at the same code. Flicker noise sets the slope at low frequency. The integrated noise is 68.0 uVrms at tt,
63.0 uVrms at slow_cold and 72.6 uVrms at fast_hot.

![Trim transfer](datasheet_trim.png)

One code step moves out by 2.9 to 5.3 mV at tt, and by 2.7 to 5.8 mV over the three corners.

![Start-up](datasheet_startup.png)

From a 10 us supply ramp with 1 uA through a resistor on 50 pF, out is within 1% of its final value after at most
267 us (slow_cold). A current-sink load, and 5 uA, settle later at slow_cold. The bias copy settles within 23 us.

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
`make model` at commit a2a34a2, run by `make plots`, which gave the same figures as at commit cc35161. The
30-sample transistor figures beside them come from the trim bench in the CI run that the performance table names.

| Figure | tt | slow_cold | fast_hot | Source |
|---|---|---|---|---|
| Untrimmed out at code 32, mean | 0.8033 V | 0.7337 V | 0.8721 V | model |
| Untrimmed out at code 32, sigma | 4.76 mV | 4.71 mV | 4.82 mV | model |
| Untrimmed out at code 32, sigma | 3.65 mV | 3.63 mV | 3.66 mV | whole circuit, core extracted, 30 samples |
| Trimmed out, -40 to 85 C, 1.62 to 1.98 V, mean - 3 sigma to mean + 3 sigma | 0.7969 to 0.8046 V | 0.7964 to 0.8043 V | 0.7968 to 0.8054 V | model |
| The same | 0.7958 to 0.8059 V | 0.7956 to 0.8053 V | 0.7961 to 0.8061 V | whole circuit, core extracted, 30 samples |
| Trim codes over the samples | 27 to 36 | 46 to 54 | 10 to 18 | model |
| Trim codes over the samples | 30 to 33 | 48 to 51 | 12 to 15 | whole circuit, core extracted, 30 samples |

The model's untrimmed sigma is about 30% above the transistors'; the difference was not traced. The model carries
the mismatch of the buffer's control feed XPfeed and its copy XPfeed_copy (the design review, finding 42) as two
independent terms of 3.8 mV each at 3 sigma. The model's trimmed spread is narrower
than the transistors'. Its mismatch moves out by the same amount at every temperature, apart from the 1/T scaling
of its current terms, so it leaves out the change of temperature coefficient that mismatch makes. Note also that a
sigma taken from 30 samples is itself uncertain by about 13%.

Without mismatch, the trimmed error has three parts (model, at each corner's own code):

| Part | tt | slow_cold | fast_hot |
|---|---|---|---|
| Trim code | 31 | 49 | 13 |
| Residual at 27 C and 1.8 V | -0.13 mV | -0.54 mV | -0.97 mV |
| Temperature, -40 to 85 C | -0.03 to +1.46 mV | 0 to +0.78 mV | -0.09 to +2.31 mV |
| Supply, 1.62 to 1.98 V | +-0.00 mV | +-0.02 mV | +-0.03 mV |

The mismatch budget at tt gives each term's shift of out at 27 C, 1.8 V and code 32 when that term alone is at
+3 sigma (the kit's Pelgrom figures for the stated area):

| Term | Devices | 3-sigma shift of out |
|---|---|---|
| NMOS pair feed | 2 pfet_01v8_lvt units W2 L8 | +6.28 mV |
| Buffer input pair | 2 x pfet_01v8 W38 L5 | -6.10 mV |
| Buffer mirror load | 2 x nfet_01v8_lvt W40 L2 | -5.76 mV |
| Buffer control feed and its copy | 2 x pfet_01v8_lvt W2 L16 | +3.80, -3.80 mV |
| PMOS pair feed | 4 pfet_01v8_lvt units W2 L8 | -3.69 mV |
| PMOS pair diode | 2 pfet_01v8_lvt units W4 L5 | -3.50 mV |
| NMOS pair follower | 14 nfet_01v8_lvt units W2 L10 | -3.31 mV |
| NMOS pair diode | 5 nfet_01v8 units W2 L10 | -2.47 mV |
| Ladder, every segment | res_high_po w1.41 | +1.89 mV |
| nsum sink | 8 nfet_01v8 units W4 L20 | +1.86 mV |
| b divider, below and above vcore | res_high_po w0.35 l140 | +1.50, -0.75 mV |
| PMOS pair follower | 4 pfet_01v8 units W4 L5 | +1.33 mV |
| Bias block | 1 and 8 nfet_01v8 W2 L8, 2 pfet_01v8_lvt W2 L8 | +0.53, +1.02 mV |
| Buffer load resistors | res_high_po w0.69 l630 | -0.97 mV |
| psum sink | 3 nfet_01v8 units W4 L20 | +0.76 mV |
| Root sum of squares | | 14.0 mV |

The buffer's mirror load carries the class-AB control's current as well as half the tail, so its devices run at
0.42 uA against the input pair's 0.30 uA, and their threshold mismatch reaches the input with a larger gain than in
the class-A stage, where the term was 2.85 mV. The 1.41 um ladder's contact heads raise its term from 0.38 mV to
1.88 mV (the trim ladder width note).

## Noise

The integrated output noise from 100 Hz to 100 kHz with 50 pF is 68.0 uVrms at tt and 63.0 uVrms at slow_cold
(extracted core, .noise, in the CI run), inside the specification's 80 uVrms and the project's 70 uVrms, and above
the 40 uVrms stretch goal; at fast_hot, where no row binds it, it is 72.6 uVrms. By block, the noise bench's
contributors at tt give 48.0 uVrms from the buffer, 35.9 uVrms from the core, 27.1 uVrms from the bias block and
17.2 uVrms from the trim ladder. The largest single devices are the buffer's input pair (19.1 and 19.0 uVrms), the
class-AB control feed XPfeed (15.5 uVrms) and the bias block's diodes (14.9 and 14.7 uVrms). The series R-C that
damps the pull-up's gate adds about 4 uVrms at tt against the undamped stage (the design failures, class-AB stage
rang under DC load). The model splits the noise by block run instead: at code 32 and tt the core run (with its own
bias copy) gives 35.4 uVrms, and the buffer run (buffer, ladder and their bias copy) 58.5 uVrms (`make model`,
commit a2a34a2).

The buffer's loop crosses unity gain at 7.7 to 10.6 kHz at tt, over codes 0, 32 and 63, loads of 2 to 50 pF and 0
to 5 uA, and at 6.3 to 14.1 kHz over the three corners, with at least 92.0 degrees of phase margin and 36.8 dB of
gain margin (stability bench, CI run). Above the crossing the output noise follows the open loop.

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
0.157 mV (fast_hot) and 0.039 dB (slow_cold), against the specification's 2 mV and 2 dB. With trim pins 4 and 5
swapped at the top level, a planted fault that no block run sees, the same bench read 58.0 mV at tt and
63.4 mV at fast_hot in that run, and at slow_cold out at code 32 left its window, so the bench printed no figure.

The model holds only at no DC load, and at codes other than 32 it scales the buffer and ladder's noise by the
loop gain alone. Its mismatch terms are first-order. You can run it on any model bench run:

    make model
    python3 model/vref_model.py build/signoff/model/spec/model/tt/model_parameters.json --samples 500

## Layout

![The drawn core](vref_core_layout.png)

The core is drawn common-centroid with dummies by layout/vref_core.tcl (the drawn core notes), and its ptop cascode
reference is the pfet_01v8_lvt diode of the design review's finding 41. The enable, buffer, trim ladder, bias and
start-up are not drawn yet.

## Logic

The reference has no logic. The trim code is set on pins, so there is no RTL, no Icarus reset test and no OpenROAD
flow.

## Open items

Every row of the specification and every project row is met, the supply-rejection rows with no DC load (the
performance section). Settling from a 10 us supply ramp with 1 uA through a resistor on 50 pF at slow_cold is
267 us, against 189 us in the release before (CI run on a clean clone of commit 5ba8367), and settling after en
rises 261 us against 230 us. The enable input, the redrawn core and the output stage all changed between the two
runs, and the cause was not traced; the rows' limit is 500 us. The nanopower variant, the transient trim search and
the drawn IP beyond the core are not built yet; signoff/pending lists the first two. A supply dip below the
operating range restarts the reference: after a 50 us dip to 0.9 V at slow_cold, out falls as far as 99.7% below
its final value once the supply is back, and it is within 1% again 226 us after the dip, at most 252 us after any
of the brown-out bench's events, inside the row's 500 us. Its overshoot over the whole event is at most 0.48%
(brownout bench, CI run, 20 ns step over each event and its climb back).

# Departures from the architecture

The ports, blocks and the b divider are as the architecture gives them. Where the simulations show a number of the
architecture to be wrong for this kit, the number is kept here with the run that showed it.

## NMOS density ratio

The architecture asks for k of 7 or more on the NMOS pair. The core bench (`signoff sim signoff/vref.toml core`,
tt, slow_cold and fast_hot) shows that the kit's dVN is already large enough at k = 2.8 to give the nsum sink 162 mV
of VDS at fast_hot, and that k = 7 would make nsum rise with temperature, so that no positive b cancels it. The
arithmetic is in the core record.

## Core sinks and nbias

The nsum and psum sinks are mirrored from the core's own nfet_01v8 diode and not from nbias, for noise (see the
design failures). nbias feeds only the quarter-unit sink of the cascode reference inside the core. Taking that sink
from g1 instead would give the core a second zero-current state, since g1 needs the cascoded NMOS-pair feed.

## Cascodes

The architecture has no cascode. The bias ratio devices and both core feeds are cascoded, because with the
follower's drain on rail the supply still reached vcore through them (design failures, supply rejection at
1 kHz). The feeds' cascodes take part of the 0.35 V that lies between ptop and vdd at slow_cold, so they are
pfet_01v8_lvt at W/L = 2, deep in weak inversion, where 0.13 V saturates them. The headroom line for the core top
(nsum + VSG of the pfet_01v8 + VSD,sat of the ptop source, at most 1.57 V) holds with the cascode's drop inside the
source's VSD.

## Buffer input pair

The architecture gives the buffer a pfet_01v8_lvt input pair. The pair is pfet_01v8 in its own well tied to tail.
An lvt pair with its bulk on vdd coupled the supply onto vcore through its gate-bulk capacitance, and with its bulk
on tail it had only 53 mV of drain-source voltage at fast_hot. The pfet_01v8 pair keeps at least 0.64 V there, and
its Pelgrom coefficient (5.86 mV um against 10.9) halves the pair's offset for the same 190 um2. The headroom line
for the buffer input (vcore + VSG + VSD,sat of the tail, at most 1.57 V at slow_cold) gives about 1.47 V, since the
tail sits at 1.37 V there. The price is a higher supply at which the first stage starts to work, which shows in a
brown-out to 0.9 V (design failures).

## Output stage

The output stage is class-AB. A pfet_01v8_lvt pull-up (XPO) and an nfet_01v8 sink (XNO) are both driven, and a
floating control between their gates (XPcontrol and XNcontrol, fed 0.12 uA by XPfeed) holds them in two
translinear loops. The pull-up's loop runs through two diodes at vdd (XPstack1 and XPstack2 on bias_p), so its
gate follows vdd and supply ripple does not reach its gate-source voltage. The sink's loop runs through two
diodes at vss on bias_n, which a 13 pF filter cleans and a detector charges at once after en rises. A copy of the
control current enters the mirror, so the first stage sees no offset from it. With no load the pull-up carries
3.60 uA and XNO 1.52 uA at tt (an operating point of the whole circuit at tt, 1.8 V, 27 C and code 32, in a
separate ngspice deck on the iq bench's netlist). A DC load is taken by the pull-up, and XNO keeps its current
within a few percent.

The pull-up's gate is reached from vdd only through XPcontrol, which carries about 15 nA, so on its own the gate
is a high impedance and the pull-up behaves as an inductance that rings with the load (the design review,
finding 30). A series R-C from gate to vdd damps it: 16 kOhm of res_high_po and 7.2 pF of MIM (four 30 um units).
It draws no DC current and keeps the gate referred to vdd at every frequency, so the supply rejection keeps its
figures. A tie from gate to drive damped the loop as well but gave back the supply ripple (design failures,
class-AB stage rang under DC load). The R-C costs about 4 uVrms of noise at tt against the undamped stage.

The devices of the two translinear loops are built from series units of their partner's kind and length, so that
each pair in a loop shares one unit length while the areas reach 20 um2 or more (finding 36): XPstack1 and
XPstack2 five L=2 units each, XPcontrol three, XNstack1 four L=4 units, XNstack2 five L=2 units and XNcontrol two,
XNsink_p four. The feeds in the product, XPfeed_n and XPdetect, are two long units each, 32 and 34 um2. XNcontrol
is an nfet_01v8 on an lvt cascode, whose threshold difference leaves XNcontrol's drain about 0.17 V; the
xncontrol_headroom row reads it over 30 samples.

| Candidate | Form | Supply current, uA | psrr_1k, dB | Rejection at 10 kHz, dB | en low, nA | Row missed |
|---|---|---|---|---|---|---|
| A1 | mirror load at B = 0.5, Miller capacitor onto the pull-up gate | 6.45 | 28.3 | 9.0 | not measured | psrr_1k, psrr, noise (89.8 uVrms) |
| A2 | pull-up mirrored from a diode at vdd, Miller capacitor into the diode | 6.29 | 68.9 | 54.4 | not measured | noise (102.4 uVrms) |
| A3 | fixed sink and fixed pull-up with a load-sensing boost | 6.43 | 75.3 | 51.5 | 0.21 | brown-out to 0.9 V (9.2%), or 5 uA of load at slow_cold (8.5%) |
| B | floating class-AB control, chosen | 6.45 | 77.9 | 58.1 | 0.15 | none then; it rang under DC load (finding 30) |

A1 to B were run before the output stage was damped, by `signoff sim signoff/vref.toml psrr --corner tt`, the same
for enable, and the iq bench for the supply current; only the chosen netlist was committed, and A1 and A2 were
dropped before the enable bench existed for them. The failures of A1 to A3 are in the design failures.

The output_nmos_current row reads XNO as the sink (figure stability.sink_min_ua). The plan asked for a sink near
1.2 uA at slow_cold so that every one of 30 samples stays above 1 uA. XNcontrol's width sets it: W 6.6 gives a
least of 1.15 uA over the stability bench's cases at slow_cold, and the sink bench's 30 samples at code 63 with
1 uA of load are in the README's results.

The drive clamp of the class-A stage became a pull-up limit. A sense device (XPsense) at about a 190th of XPO
compares the pull-up's current with twice the sink stack's current. Above about 17 uA at tt (measured before the control devices were scaled, at the same ratios) it sources current
into drive and lifts gate, so the control cannot saturate and the Miller capacitor cannot wind up while out climbs
back from a brown-out. The limit is off at every code with up to 5 uA of load.

## Supply current

The iq bench gives 6.47 uA at tt against the project's 6.5 uA row (CI run on a clean clone of commit d35b2db). The plan's budget had 0.02 uA of
headroom and the sink needed about 0.1 uA more for its margin at slow_cold (finding 46). The first stage now runs
at two and a half bias units (0.61 uA) instead of three, which pays for it; its cost is about 0.5 uVrms of noise
and 2 dB of psrr_1k at slow_cold. The control takes 0.33 uA (both feeds at 0.12 uA, bias_n at 32 nA, bias_p at
33 nA and the detector at 21 nA) and the pull-up limit 25 nA. The attempts with less control current are in the
design failures (sink margin against the 6.5 uA row).

## Noise budget

The noise bench gives 68.0 uVrms at tt and 63.0 at slow_cold (CI run on a clean clone of commit d35b2db), against the project's 70. The damping R-C
of the pull-up's gate costs about 4 uVrms of it at tt. Noise on the control's bias nodes moves gate and drive
together and reaches out above the loop's crossing, which is why bias_n has its 13 pF filter and the Miller
capacitor is 28 pF, well above what stability needs; with a tenth of it the noise row fails (the planted fault
compensation_tenth).

## Bias branch headroom

The bias block's headroom line (VSG of the pfet_01v8_lvt plus VGS of the nfet_01v8 plus I R, at most 1.45 V at
slow_cold) came to 1.54 V in a standalone deck run while the block was designed, which is not one of the project's
benches. The two unit devices of the bias lines alone take about 1.47 V there. No branch stacks all three drops,
since the ratio devices and the mirror each carry their own drain voltage. The ratio cascode sits between pbias
(0.81 V at slow_cold) and the ratio drains (0.21 V), and the bias still runs at 1.62 V and -40 C in every bench at
slow_cold. The line is left as it stands and is not claimed met.

## Trim ratio at code 63

The equation r(code) = r0 (1 - 0.0047 (code - 32)) gives r(63) = 0.8543 r0, and the ladder is built to the
equation. The figure 0.854 in the architecture is the same value rounded.

## Ladder capacitor

No capacitor is placed across the upper ladder, so the loop keeps its feedback factor of 1/G0 at every frequency
below the buffer's own poles.

## Enable input

The architecture's enable section gives each block its own inverter on en. The three blocks now share one input
cell, vref_enable, as the architecture's section on a clean enable asks. en passes a res_high_po and MIM filter
of about 0.93 MOhm and 1.8 pF into a Schmitt trigger with long devices, and two inverters drive the lines on
(high while the part runs) and off (its complement). Every PMOS hold takes its gate from on and every NMOS hold
from off, each by its own switch, and both lines swing from rail to rail. The top cell keeps its pins.

| Cell | Ports | Change |
|---|---|---|
| vref_enable | vdd vss en on off | new: filter, Schmitt trigger and output inverters |
| vref_startup | vdd vss off pbias nbias | off in place of en |
| vref_bias | vdd vss on off pbias nbias | on and off in place of en |
| vref_buffer | vdd vss on off pbias inp inn out | on and off in place of en |

Benches that place the blocks without the top level (core, core_flicker, stability, model_core, model_buffer)
place the input cell beside them, with en held high through 1 kOhm as before.

The thresholds below come from a transient of the cell alone, run separately with ngspice on the header of a
`signoff sim signoff/vref.toml enable` run at each corner. en was ramped from 0 to the supply and back over
1 ms each way through 1 kOhm, and then pulsed low for 0.8 to 3 us in 0.1 us steps. The thresholds are
fractions of the supply.

| Corner | Rising threshold | Falling threshold | Shortest low pulse that turns the part off | Cell current, en at 0.3 and 0.7 of the supply |
|---|---|---|---|---|
| tt | 0.600 | 0.434 | 1.8 us | 11 nA, 40 nA |
| slow_cold | 0.618 | 0.385 | 2.4 us | 0.25 nA, 0.18 nA |
| fast_hot | 0.584 | 0.459 | 1.3 us | 79 nA, 259 nA |

A low pulse of up to 1.2 us on en therefore never reaches the blocks. A longer low pulse turns the part
off, and it restarts from its zero-current state as at power-up. The trigger's p side is pfet_01v8_lvt, because
with pfet_01v8 the falling threshold lay at 0.26 to 0.32 of the supply at slow_cold (design failures).

When the part turns off, on falls one inverter ahead of off, so the PMOS holds on gate, bias_p, stack_p and pbias
close first. drive, bias_n, out and the vcore filter are then grounded together. XNcontrol still conducts from
gate to the grounded drive until bias_n has discharged, so the gate hold (pfet_01v8 L=0.5 W=2) and the bias_n
hold (nfet_01v8 L=0.5 W=1) are larger than the other holds. bias_n falls below 0.1 V 160 ns after off rises at
slow_cold. On the undamped stage either hold alone at its new size kept out from rising, so the planted fault
disable_holds_weak returns both to L=1 W=0.42. On the damped stage the gate hold alone back at L=1 W=0.42 lifts
out by 9.1% on 2 pF at slow_cold, and the planted fault gate_hold_weak does only that. The hold on the vcore
filter (XNhold_inp) is not on the architecture's hold list. It makes a restart after a short low pulse start from vcore at zero (design failures).

The enable bench gives these figures (`signoff sim signoff/vref.toml enable --corner tt`, and the same at
slow_cold and fast_hot, on commit 02eab5b). The peaks are above out's highest level in the 5 us before each edge,
the worst of 2 and 50 pF.

| Figure | tt | slow_cold | fast_hot | Row |
|---|---|---|---|---|
| Peak after en falls | 0.0083% | 0.63% | 0.0021% | at most 2% |
| Peak after a 0.1 or 1 us low pulse | 0% | 2.99% | 0% | at most 2% |
| Supply current, en at 0.3 of the supply | 11.8 nA | 0.46 nA | 93.4 nA | at most 1 uA |
| out, en at 0.3 of the supply | 0.8 uV | 1.1 uV | 13 uV | at most 10 mV |
| out at 0.7 against 1.0 of the supply | 0.00004% | 0.00004% | 0.00005% | within 0.1% |
| out below 80 mV after en falls, 50 pF | 2.12 us | 2.89 us | 1.64 us | at most 100 us |
| Largest supply current, 1 ms en ramps | 80.0 uA | 48.5 uA | 127.7 uA | printed only |
| Supply current with en low | 0.159 nA | 0.076 nA | 11.4 nA | 1 nA at tt, 100 nA |
| out within 1% after en rises | 149 us | 184 us | 120 us | at most 500 us |
| Overshoot after en rises | 0.00006% | 0.38% | 0% | at most 2% |

The slow_cold peaks on 2 pF are the output stage's ring with 1 uA of load (the design review, finding 30), which
the same deck shows with no edge on en. On 50 pF the peak after a pulse is 0% and after en falls 0.0005% (design
failures). The largest current
during the slow ramps is the start-up's own inrush. A clean en edge on a settled part drew 78.3 uA at tt and
130.3 uA at fast_hot in a separate deck before the vcore hold was added, against 78.1 and 130.8 uA from the
slow ramp in the same netlist. On commit ec85344 the slow ramp drew 172 uA at tt.

With the output stage damped, the same rows read 0.003%, 0.002% and 0.001% after en falls and 0% after both
pulses at tt, slow_cold and fast_hot (CI run on a clean clone of commit d35b2db). The enable bench now steps at 0.5 us outside its 20 ns windows,
which leaves every row within 0.2 us of settling time of the 0.2 us step, but the slow ramp's largest current is
not resolved there: it read 40.9 uA at 0.2 us and 58.3 uA at 0.5 us at slow_cold (`signoff sim
signoff/vref.toml enable` on the circuit of commit cc35161, each step).

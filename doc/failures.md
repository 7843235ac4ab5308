# Design failures

Each entry gives what failed, its cause and the fix. Figures name the run that showed them.

## Core noise set by the bias line

With the nsum and psum sinks mirrored from nbias, the core bench (`signoff sim signoff/vref.toml core --corner tt`)
gave 30.7 uVrms at vcore, about 99 uVrms at out, and 26 uVrms of it came from the bias block's nfet_01v8 diode.
The cause is that nbias noise moved only the follower's current, while the diode's current came from pbias, so the
two members of the NMOS pair did not move together. The sinks are now mirrored from the core's own diode (g1), in
units of four times the bias unit's area, and the same bench gives 12.7 uVrms at vcore.

## Core slope lost after the sink change

Moving the sinks to g1 changed the branch currents, and the same bench then gave a dVP slope of only +31 uV/K
against -36 uV/K on nsum, which would have needed b near 1.1. The follower grew from twelve to fourteen units and the
pfet_01v8 follower shrank from six to four, which gives -18.7 and +94.6 uV/K and b = 0.2.

## Trim search lost its comparison

The first trim bench compared against a vector made before the next operating point, and ngspice put each
operating point in a new plot, so the vector was gone and all 30 runs failed (`signoff sim signoff/vref.toml trim
--corner slow_cold`). The search now keeps its state in control-language variables.

## Noise bench read the wrong plot

The noise bench asked for the plot noise2, but after the trim search's operating points the integrated noise plot
has another number, and the run failed. The bench now reads the plot that the noise analysis leaves current.

## Output noise over the limit

The first whole-circuit noise run (`signoff run signoff/vref.toml`, noise bench) gave 167 uVrms at tt and 147 at
slow_cold against 80. The noise bench's contributor split put 156 uVrms in the buffer, 100 uVrms from each device of
its NMOS mirror load and 46 uVrms from each input device, because the weak-inversion mirror load has about the same
gm as the input pair and the loop passes its white noise up to the 50 to 60 kHz crossing.

The buffer was reworked for noise. Its input pair is now W=38 L=5 in weak inversion at 1.5 uA, which raises its gm,
and its mirror load is nfet_01v8_lvt with 200 kOhm res_high_po source resistors, which take its gm well below the
pair's. Two 73 um MIM capacitors in parallel (about 21 pF) keep the loop stable with the larger gm and put the
crossing near 20 to 45 kHz. The CI run named in the README gives 64.1 uVrms at tt and 63.1 at slow_cold, a phase
margin of at least 79.4 degrees and 36.0 dB of supply rejection at 10 kHz. The stretch figure of 40 uVrms is still
missed, since the bias (29.7 uVrms), the core (36.5) and the ladder (27.2) give 54 uVrms together at tt in that
run's contributor split.

## Supply rejection at 1 kHz after the rail change

With the follower's drains on rail, the psrr bench (`signoff sim signoff/vref.toml psrr --corner
tt,slow_cold,fast_hot`) gave 59.2, 49.0 and 57.4 dB at 1 kHz against the project's 55 dB row. Operating-point and
AC runs of the whole circuit at slow_cold, code 50 and -40 C, made outside the project's benches, found three
causes.

- The bias current rose by 7 %/V. The beta multiplier's ratio devices see the supply on their drains, and the
  kit's nfet_01v8 shows about 11 %/V of output conductance in weak inversion at L = 8, 16 and 20 alike, so a
  longer device does not help.
- The PMOS pair's feed had 0.35 V between ptop and vdd at slow_cold, on the knee of its output curve (6 %/V),
  and the pfet_01v8 follower, which carries only 210 nA of the feed's 720 nA, took all of that change. dVP moved
  by 10 mV/V.
- The buffer's lvt input pair had its bulk on vdd. Its gate-bulk capacitance put the supply onto vcore, whose
  impedance is set by the divider (about 220 kOhm), and this alone gave vcore about 0.6 mV/V at tt.

The fix cascodes the bias ratio devices with a wide nfet_01v8_lvt whose gate is nbias, cascodes both core feeds
with pfet_01v8_lvt devices deep in weak inversion, biased from a wide pfet_01v8 diode on a quarter-unit nbias
sink inside the core, and makes the input pair pfet_01v8 in its own well tied to tail. The higher threshold keeps
the pair saturated at fast_hot, where an lvt pair with its bulk on tail had only 53 mV of drain-source voltage.
The cascodes first had L = 8 and W = 2 and their reference a W = 4, L = 1 diode, which left the PMOS cascode at
0.12 V in moderate inversion at slow_cold. It did not saturate, and the bench still gave 47.3 dB there. The same
bench then gave 72.2, 71.1 and 76.4 dB at 1 kHz and 0.13, 0.03 and 0.15 mV/V of line sensitivity on the final
circuit, with the supply current at 9.10 uA at tt (iq bench).

## Output overshoot after a brown-out

The brown-out bench (`signoff sim signoff/vref.toml brownout --corner tt`, and the same at slow_cold and fast_hot)
on commit cf6c3a4, whose circuits are still those of commit b93b2a7, gave an overshoot of 14.7% at tt, 18.3% at
slow_cold and 9.0% at fast_hot against the 2% line. The worst case was the dip to 0 V at slow_cold, where out rose
to 0.864 V against its final 0.730 V. Recovery stayed within 141 us.

Standalone decks of the same circuit and events, with the buffer's node voltages and device currents probed, show
the cause. While the supply is low, out discharges into its load and the Miller capacitors keep their charge, so
drive follows out to between 0.09 and 0.15 V below ground. When the supply returns, out lies far below its target
while the 86 pF filter still holds vcore near its final value, and the first stage pulls drive down. The output NMOS
(XNO) stays cut off, below 0.1 nA at slow_cold for more than 10 us after the bias restarts, and the 24 pbias units
charge out with the loop open. The first stage keeps charging the Miller capacitors over this climb, so drive
reaches the NMOS threshold only after out has passed its final value. A cold start does not overshoot, because vcore
then rises from zero more slowly than out can follow.

A drive clamp in the buffer now keeps XNO conducting. A sense device (XNsense) at XNO's length and a twelfth of its
width is fed about 26 nA at tt from XPsense. Once XNO's current falls below about twelve times that, the sense node
rises and XNclamp sources current into drive, so the loop stays closed while out climbs. In standalone
operating-point decks at codes 0, 32 and 63 the sense node stays within 10 mV of vss, so the clamp is off in normal
operation, and it adds about 26 nA of supply current at tt. The same brown-out runs on commit 0aa30f6 give an
overshoot of 0% at tt, below 0.0001% at slow_cold and 0.10% at fast_hot, and a recovery of 115, 141 and 92 us.

A dip to 0.9 V, which the bench did not run then, still gave 4.06% at slow_cold in a copy of the brownout bench
with dips to 0.7, 0.9, 1.1 and 1.3 V, run by `signoff sim` on the extracted core, and at most 0.85% for every
other case and corner. During such a dip the first stage lacks headroom (the pfet_01v8 input pair needs about
vcore + 1.1 V at slow_cold) and vcore sags to 0.15 V, and on the return pbias lags the supply, so the 24 output
units push out up before the loop recovers. A trial 2 pF bypass from pbias to vdd only lowered the figure to
3.03%. The brownout bench now runs dips to 0.9 and 1.2 V and takes the overshoot over the whole event. The
class-AB stage has no units that drive out regardless of the loop, and its overshoot on the 0.9 V dip is 0.15% at
tt, 0.87% at slow_cold and 0.29% at fast_hot (`signoff sim signoff/vref.toml brownout`, each corner, before the
Miller and filter capacitors were redrawn in 30 um squares).

The brown-out bench read these figures at a 0.2 us step with gear integration. A copy of its deck with the step
capped at 20 ns over the whole run, run separately at slow_cold on the redrawn core, gave overshoots of 2.06, 2.31,
2.26 and 2.10% for the dips to 0, 0.3, 0.5 and 0.9 V, where the bench read 0.76 to 0.91%. The peak does not
come at the supply's return. out climbs back for about 150 us and then rings near 0.6 MHz, the class-AB stage's
resonance with 50 pF (the design review, finding 30), and the peak falls on the first cycles of that ring, 167
to 187 us after the supply is back. The coarse gear step damped the ring. In the same copy, breakpoints every
20 ns from the start of the dip to 10 us after the return, at the coarse step elsewhere, left the dip to 0.3 V
at 0.92%, so the error lies in the ring and not at the supply's edges. At the same dip, a 40 ns cap gave 2.26%
with gear and 2.29% with trapezoidal integration, and a 100 ns cap 1.89%.

The bench now runs each case twice. The event and the climb back, up to 400 us after the supply is back or the
short released, run as one transient with the step capped at 20 ns and trapezoidal integration. The whole
900 us then runs again at the 0.2 us step with gear, and only its part after that window is read. Where the
coarse run takes over, both must agree within 0.1% of the final value, or the case prints nan. With the window
cut to 100 us, the dip to 0.3 V at slow_cold showed a gap of 0.73% and printed nan. The new bench (`signoff sim
signoff/vref.toml brownout --corner slow_cold -j 2`, and the same at tt and fast_hot) gives:

| Corner | Overshoot, worst case | Recovery, worst case | Undershoot after the event, worst case | CPU time |
|---|---|---|---|---|
| tt | 0.31% (dip to 0.3 V) | 138.1 us (short) | 93.9% (short) | 175 to 428 s |
| slow_cold | 2.32% (dip to 0.3 V) | 243.3 us (dip to 0 V) | 93.4% (dip to 0 V) | 187 to 213 s |
| fast_hot | 0.59% (dip to 0 V) | 108.1 us (short) | 94.7% (short) | 178 to 181 s |

The old bench took 34 to 36 s of CPU time per corner. The CPU times are for the whole bench at one corner, in
two runs each on a machine shared with other simulations, which is why tt spans so wide. At slow_cold the dips to
0, 0.3, 0.5 and 0.9 V overshoot 2.07, 2.32, 2.27 and 2.11%, so brownout_overshoot fails there and stands in
signoff/pending. The output stage's repair of its resonance is judged against it. The dip to 1.2 V overshoots
0.05% and the short none.

With the output stage damped (class-AB stage rang under DC load, below), the same bench gave at most 0.48% at
slow_cold (dip to 1.2 V), 0.30% at tt and 0.15% at fast_hot, in `signoff run signoff/vref.toml` on the circuit
of commit 77b9643, and the row left signoff/pending. The climb back no longer rings, so each case's window
now ends when its climb back is over: 300 us after a dip to 0.9 V or less, which restarts the part and climbs for
up to about 250 us at slow_cold, 150 us after the dip to 1.2 V and 250 us after the short. With 150 us after
every event, the dip to 0 V at slow_cold showed a gap of 0.20% where the coarse run took over and printed nan.
With the windows above the figures equal those of the 400 us windows, every gap is at most 0.002%, and the bench
takes about 360 s of CPU time per corner against about 550 s (`signoff sim signoff/vref.toml brownout` on a copy,
at the three corners at once).

## Start-up pull-up current once the bias runs

The start-up bench (`signoff sim signoff/vref.toml startup --corner fast_hot`) on commit cf6c3a4 gave 70.3 nA from
the pull-up against the 50 nA line, with the kick node at 15.9 mV. With their gates on nbias, the three pull-up
devices keep about 1.4 V of gate drive at fast_hot once the bias runs. A first version with six pull-up devices on
nbias gave 34.6 nA, but the psrr bench on that version lost 1.0 to 2.0 dB at 10 kHz, because the larger gate area on
nbias couples the supply into the bias. Six always-on pfet_01v8 with their gates on vss now sit between vdd and the
three-device pull-up and degenerate it. The start-up bench on commit 0aa30f6 gives 36.1 nA at fast_hot, 12.4 nA at
tt and 0.86 nA at slow_cold, and the injector's gate stays at least 452 mV below its threshold.

## Model bench read the core within its solver tolerance

The first model core run, at ngspice's default reltol of 1e-3, read psum 0.48 mV high at 27 C and rail 0.8 V
against the runs at 0.65 and 0.95 V, so the rail slope came out uneven and vcore about 0.12 mV off, which is
0.38 mV at out (model_core.sp run separately on the tt header, before the bench existed). The tolerance is relative to
the node voltage, so a 0.6 V node may sit 0.6 mV from its solution. The model decks now set reltol = 1e-5 and
vntol = 1e-8, and the same points then lie on a line within 0.03 mV.

## Mismatch spread of the first model twice the transistors'

The first mismatch terms turned each threshold offset of a mirror into a current error with the weak-inversion
gm/Id, 1/(n UT). The model then gave an untrimmed sigma of 8.2 mV at tt (`python3 model/vref_model.py` on the tt
model bench run) against 3.8 mV from 30 transistor samples. The core's feeds (pfet_01v8_lvt W2 L8 at 0.24 uA) sit
in moderate inversion, where the model core run's replica of one feed unit gives a gm/Id of 8.7 /V against about
28 /V in weak inversion. The core run now measures gm/Id on a replica of each device kind at its branch current,
and the buffer run on the buffer's own input devices, and the model gives 3.87 mV.

The budget then still left out the class-AB control's feed XPfeed and its copy XPfeed_copy. XPfeed's current
ends in drive and the copy's is mirrored out of it, so their mismatch is taken up by the input pair. The model
now has a term for each (buffer_feed and buffer_feed_copy), with the sizes read from the vref_buffer netlist
that the bench simulates and the gm of each device from the buffer run. An operating point of the whole circuit
at tt and code 32, run separately on the model bench's whole-circuit deck with 1 mV in series with each gate, moved
out by +0.571 mV for XPfeed and -0.554 mV for XPfeed_copy, where the model gives 0.547 mV each way. On the redrawn core,
`signoff sim signoff/vref.toml model --corner tt` and `python3 model/vref_model.py` on its parameters give an
untrimmed sigma of 4.59 mV (4.39 mV without the two terms), against 3.83 mV from 30 transistor samples in
`signoff sim signoff/vref.toml trim --corner tt -j 2`. The core's feeds now run a few UT into saturation, where
their gm/Id is about 7% under the saturated replica's (8.12 against 8.69 /V at tt), so the nmos_feed and
pmos_feed terms read somewhat high.

## Class-AB output stage, first three forms

The output stage was to fall below 6.5 uA with a pull-up driven through a path referred to vdd. Three forms with a
driven pull-up and a fixed sink each missed a row before the floating control was chosen. Each ran the benches
named below by `signoff sim` at tt unless another corner is given, and none of their netlists was committed.

A1 drove the pull-up's gate from a mirror load at a current ratio of 0.5, with the Miller capacitor from out to
that gate. It drew 6.45 uA, but gave 28.3 dB at 1 kHz and 9.0 dB at 10 kHz, and 89.8 uVrms of noise. The Miller
capacitor ties the pull-up's gate to out above a few hertz, so the supply ripple across the pull-up's gate and
source is rejected only by the loop gain.

A2 mirrored the pull-up from a diode at vdd, driven from the first stage through a non-inverting device, with the
Miller capacitor into the diode. It drew 6.29 uA and gave 68.9 dB and 54.4 dB, but 102.4 uVrms of noise. The
mirror's unequal loads turned the tail's common-mode noise into differential noise, and the loop gain flattened
above 60 kHz.

A3 kept the class-A sink and first stage with a smaller fixed pull-up, and added a boost that sensed the sink's
shortfall with a replica and mirrored it, sixteen times, into extra pull-up devices that take their current through
a diode at vdd. It drew 6.43 uA and met psrr_1k (75.3 dB), the rejection at 10 kHz (51.5 dB), the phase margin at
every corner (at least 85.8 degrees) and the noise rows (63.5 and 69.5 uVrms at tt and slow_cold with 41 pF of
Miller capacitance), and drew 0.21 nA with en low. The 0.9 V supply dip overshot by 9.2% at tt, 9.8% at slow_cold
and 8.7% at fast_hot, because the boost saw the sink's shortfall while the first stage had no headroom and fired
its whole current into out. A resistor in the boost's source capped it. In a copy of the bench's 0.9 V case run separately at tt, 19 kOhm
gave 5.8% and 38 kOhm 3.7%, against 9.2% at 4.8 kOhm. At 38 kOhm the boost could not carry 5 uA of load at slow_cold, where out moved 8.46% (stability
bench, code 63). In the same copy, a larger capacitor on the shortfall node gave 10.7%, and fewer fixed units 8.1%.

The fix is the floating class-AB control (design notes, output stage). Its pull-up is held by a translinear loop
through diodes at vdd, so it carries load current at once without a boost, and a limit on its current keeps the
control out of saturation during a brown-out.

## Cascode headroom of the ptop feeds at -40 C

The trim bench now prints, for each sample, the least drain-source voltage of the nsum sink and of the four ptop
cascodes over its temperature and supply box. `signoff run signoff/vref.toml` on the 1.41 um ladder, before the
class-AB stage was merged, gave the ptop cascodes 3.18 UT at tt and 1.60 UT at fast_hot (32 mV), least over 30
samples and always at -40 C, against the project's 4 UT. slow_cold kept 5.72 UT, and the nsum sink at least
4.66 UT at every corner. The CI run on a clean clone of commit 5ba8367, with the class-AB stage, gave the same
figures (1.6038 UT at fast_hot, sample 11). An operating point of the nominal part at the fast_hot process and
-40 C, run separately, gave the cascode 37 mV and its feed 313 mV at 1.62 V, and the cascode 186 mV at 1.8 V.

The cascodes' gate comes from a wide pfet_01v8 diode at vdd, and their sources sit one pfet_01v8_lvt gate voltage
above it. The feeds therefore get the difference of the two gate voltages, which the fast process and the cold
die widen, and the cascodes get what is left above ptop. The split lies inside the drawn core, so it is not
changed in this revision. When the core is drawn again, the diode must give the feeds less (a pfet_01v8_lvt
diode at a lower current density, for example) so that both devices keep at least 4 UT. The row stands in
signoff/pending with its best figure until then.

Three cascode references were tried on a copy of the schematic core, outside the committed design, each in place
of the pfet_01v8 W16 L1 diode. The table gives an operating point of the nominal part at the fast_hot process,
code 14 and 1.62 V, run separately on the deck of a `signoff sim signoff/vref.toml trim --corner fast_hot
--schematic` run with the cells changed:

| Reference | Feed VSD at -40 C | Cascode VSD at -40 C | out at -40 C | Outcome |
|---|---|---|---|---|
| pfet_01v8 W16 L1 (the drawn core) | 313 mV | 37 mV | 0.7999 V | the row's miss |
| pfet_01v8_lvt W32 L1 | 1 mV | 1.06 V | 0.5205 V | feeds cut off, the core dead |
| pfet_01v8_lvt W1 L4 | 38 mV | 0.56 V | 0.7303 V | feeds in triode, out 9% low |
| pfet_01v8_lvt W1 L16 | 110 mV | 265 mV | 0.8066 V | both above 4 UT |

The reference carries a quarter of a bias unit and each cascode one unit. The wide lvt diode runs at a 64th of
the cascodes' current density, so its gate voltage lies below theirs and the feeds get nothing. The W1 L4 diode
runs at twice their density and leaves the feeds 38 mV. The W1 L16 diode, at eight times their density and of the
same device type, splits the room between feed and cascode by a density ratio rather than by a threshold
difference, which the process corner moves.

With the W1 L16 diode, `signoff sim signoff/vref.toml trim --corner tt,slow_cold,fast_hot --schematic --samples 0`
gave the nominal part's ptop cascodes at least 13.5 UT at tt, 13.7 UT at slow_cold and 12.9 UT at fast_hot, and an
operating point run separately on its slow_cold deck gave the feeds 94 mV (4.7 UT) at -40 C and 1.62 V. With 30 samples
at fast_hot (`--corner fast_hot --schematic`) the cascodes kept at least 12.3 UT and the nsum sink 5.3 UT. The
feeds' lower VSD costs temperature coefficient, though. The nominal trimmed output at tt spans 0.8007 to 0.8053 V
over the box, against 0.8007 to 0.8018 V from the same command on the drawn core's schematic, and trimmed_high at
fast_hot reads 0.8111 V over 30 samples, against 0.8052 V in the CI run with the drawn core extracted, still inside
0.828 V. The divider tap b would have to be fitted again with the new reference. Both changes lie in the drawn
core, so they wait for the core to be drawn again.

The core is now drawn with the pfet_01v8_lvt W1 L16 diode. On its quarter-unit sink the diode left the feeds
4.3 to 5.2 UT of drain voltage, and they lost 17% of their current (191 against 231 nA at tt and 27 C, in an
operating point run separately on the deck of the record run below). The pfet_01v8 follower carries what the ptop
feeds leave after the psum sink and the divider, so it lost about a third of its current, and the slopes of
nsum and dVP both steepened. b = 0.2 then no longer cancelled them, and the core noise rose with the lower
currents. Each row of the table is a record run (`signoff sim design/vref_design.toml core core_flicker
--schematic --corner tt,slow_cold,fast_hot`), and the output noise is `signoff sim signoff/vref.toml noise
--corner tt --schematic` on the same cells.

| Core | nsum / dVP slope at tt (uV/K) | b for a flat vcore, tt / slow_cold / fast_hot | vcore box coefficient at b = 0.2 (ppm/C) | Noise at vcore, tt (uVrms) | Output noise, tt (uVrms) |
|---|---|---|---|---|---|
| pfet_01v8 W16 L1 reference, quarter-unit sink (the core before) | -16.7 / +84.8 | 0.197 / 0.198 / 0.202 | 8.1 / 1.6 / 13.3 | 13.2 | 65.5 |
| pfet_01v8_lvt W1 L16 reference, quarter-unit sink | -35.6 / +121.6 | 0.293 / 0.282 / 0.307 | 46.7 / 39.2 / 55.3 | 15.0 | not run |
| the same with three follower units | -34.7 / +167.4 | 0.207 / 0.192 / 0.223 | 13.5 / 7.6 / 25.4 | 15.4 | 69.0 |
| half-unit sink, four follower units of W = 3.6 (drawn) | -25.3 / +126.3 | 0.200 / 0.183 / 0.213 | 10.8 / 10.1 / 19.4 | 13.6 | 66.2 |

Refitting b alone would have put vcore near 0.28 V at tt and 0.31 V at fast_hot, above the vcore window, and
needed a G0 near 2.85. Three follower units restored the slopes but left the output noise 1 uVrms under the
70 uVrms row. The half-unit sink gives the diode sixteen times the cascodes' current density, so the feeds get
6.3 UT or more and most of their current back, and the narrower follower then sets the dVP slope for b = 0.2.
Scratch decks of the core on its bias, outside the project's benches, tried other knobs on the quarter-unit
sink. A 200 um divider unit also flattened vcore, but its source impedance with the 85 pF filter would have taken
the filter's time constant to about 27 us, past the plan's 20 us. Sixteen nsum followers did too, but they widen
the NMOS pair into the pfet column.

`signoff sim signoff/vref.toml trim --corner tt -j 2`, and the same at slow_cold and fast_hot, with 30 samples
and the redrawn core extracted, gave the ptop cascodes at least 9.49 UT at tt, 10.06 UT at slow_cold and 8.53 UT
at fast_hot (sample 11, -40 C), and the nsum sink at least 4.95, 4.67 and 5.25 UT. The trimmed output spans
0.7965 to 0.8064 V at tt, 0.7961 to 0.8068 V at slow_cold and 0.7968 to 0.8065 V at fast_hot (mean - 3 sigma of
the lowest to mean + 3 sigma of the highest). ptop_cascode_headroom is met and is no longer in signoff/pending.

## Drain room of XNcontrol

The trim bench now also reads, for each sample, the least drain-source voltage of the class-AB control's
XNcontrol over its temperature and supply box, from the voltages of control_cascode and drive, so that the
reading still works once the buffer is extracted. `signoff sim signoff/vref.toml trim --corner tt -j 2`, and the
same at slow_cold and fast_hot, with 30 samples and the redrawn core, gave 3.24 UT at tt, 3.16 UT at slow_cold
and 3.32 UT at fast_hot, sample 9 each time, against the project's 4 UT (xncontrol_headroom). XNcontrol_cascode
is ten times XNcontrol's width, which was chosen for about 0.1 V of drain voltage, and a weak-inversion device
needs about 4 UT to saturate. The stage and control devices were to be resized, which gives the drain its room,
and the row stood in signoff/pending until then. XNcontrol is now two nfet_01v8 units of L=2 on its
nfet_01v8_lvt cascode, and the threshold difference gives it 6.36 UT at the least over 30 samples (slow_cold) and
6.56 and 6.77 UT at tt and fast_hot, in `signoff run signoff/vref.toml` on the circuit of commit 77b9643.

## Planted compensation fault no longer caught

The planted fault on the compensation first left one of the fifteen Miller capacitor units in place. Run on a
copy with the 5.73 um ladder, it gave a phase margin of 44.6 degrees at tt and 36.7 at fast_hot with 50 pF
(`signoff sim signoff/vref.toml stability`, each corner), so the phase_margin row caught it. In the CI run on a
clean clone of commit 0c55a9f, with the 1.41 um ladder, the same patch left at least 57.4 degrees at every corner
and load, and the fault was not caught. The narrow ladder has about an eighteenth of the poly, so far less
capacitance at fb, and the loop kept its margin on one unit. The fault now ties the Miller units to vss instead of
out, a wiring slip that leaves the loop uncompensated, and a copy of that clean clone with the patch applied gave
-61.3 to -26.1 degrees at all nine points of the stability bench.

The first compensation fault, compensation_tenth, cut the Miller capacitor to a tenth and was aimed at the phase
margin. It was retired with the class-AB stage (commit d394281), and the only record of why was that commit's
message: one Miller unit kept its margin. That reason was true of the margin (67.5 degrees at tt, the design
review, finding 39) but left out what the capacitor is for. It is 28 pF, well above what stability needs,
because the loop's bandwidth sets how much of the class-AB control's noise reaches out, and one unit gives about
104 uVrms (the same finding). compensation_tenth is planted again, aimed at the noise row: a patch that keeps one
and a half of the fifteen units. Its figures are in the design review's table.

## Out rose when en fell

The enable bench with its glitch cases, run on a copy of commit ec85344 (`signoff sim signoff/vref.toml enable
--corner tt`, and the same at slow_cold), gave a peak after en falls of 90.7% at tt and 85.8% at slow_cold on
2 pF (47.3% and 65.7% on 50 pF), the same after a 0.1 us or 1 us low pulse (up to 117%), out 0.65% off at tt with
en at 0.7 of the supply, and 172 uA of supply current at tt during a slow en ramp. Each block inverted en on its
own, and the buffer grounded drive one inverter before it held gate. bias_n kept its charge on 13 pF, so
XNcontrol pulled gate down from the grounded drive against the weak gate hold (L=1 W=0.42), and the pull-up
drove out up until bias_n had discharged.

The three blocks now share one Schmitt input behind a deglitch filter (design notes, enable input), whose on
line falls one inverter ahead of off, so the PMOS holds close first. With the old hold sizes this still let gate
fall to 0.12 V and out rise by 67.5% on 50 pF and 90% on 2 pF at slow_cold (a deck of the whole part with en
dropped at 300 us and a 20 ns step over 299 to 306 us, run separately on the header of `signoff sim
signoff/vref.toml enable --corner slow_cold`). The gate hold is now pfet_01v8 L=0.5 W=2 and the bias_n hold nfet_01v8 L=0.5 W=1, which empties
bias_n 160 ns after off rises at slow_cold against 500 ns before, and the same copy gives -0.04% on 50 pF. A gate
hold at L=0.15 worked as well but leaks 2.5 nA into gate at fast_hot, against 9 fA at L=0.5. Either hold alone
at its new size keeps out down at slow_cold (-0.03% on 50 pF with the gate hold at L=1 W=0.42), so the planted
fault weakens both, and `signoff sim signoff/vref.toml enable --corner slow_cold` on a copy with that patch gives
disable_peak 86.1%. On the damped stage, the same command on a copy with the gate hold alone back at L=1 W=0.42
gives disable_peak 9.1% at slow_cold, from the 2 pF case (0.0005% at tt and 0.0001% at fast_hot), so that fault,
gate_hold_weak, is planted too.

## Schmitt trigger tripped below 0.3 of the supply at slow_cold

The first Schmitt trigger had a pfet_01v8 p side. A 1 ms ramp of en up and down, run separately on the cell alone at
each corner, put its falling threshold at 0.26 to 0.32 of the supply at slow_cold for every size tried (feedback
length 4 to 16, input width 0.42 to 2), against 0.28 to 0.49 at tt and fast_hot. At 1.62 V and -40 C the
pfet_01v8 threshold leaves the p stack too little gate drive until en is near 0.5 V. A part whose falling
threshold lies below 0.3 of the supply stays on with en held there after it has been on, which
partial_low_current and partial_low_output catch. The p side is now pfet_01v8_lvt, which puts the falling threshold at 0.385 of the supply at
slow_cold.

## Supply current read through trapezoidal integration

In the cell's ramp deck with the default trapezoidal integration and a 0.5 us step, the supply current with en
at 0.3 of the supply on the way down read 198 nA at tt, most of it in the output inverters, whose nodes were
not moving. An operating point at the same en gave 11.6 nA, and gear integration 12.5 nA. The enable bench
therefore reads every current under gear, and uses trapezoidal integration only in its two glitch cases, where a
peak on 2 pF can ring.

## Restart after a low pulse just longer than the filter

A low pulse just longer than the deglitch filter kills the bias and grounds out, while the 85 pF vcore filter
keeps its charge. On restart the first stage then sees vcore at its final value and out near zero, and out
overshoots. In a scan of low pulses of 1.2 to 10 us on 50 pF from a settled start (a deck of the whole part run
separately on the header of the enable bench's run, trapezoidal integration and a 20 ns step throughout), pulses of
2.6 to 5 us overshot by 1.96 to 2.04% at slow_cold, a 10 us pulse by 1.85%, and pulses of 1.8 to 5 us by at
most 0.035% at tt. On commit ec85344 a 10 us pulse gave 1.81% at slow_cold (the same deck on that commit's
cells, gear and a 0.2 us step). The bench's pulse case, 290 us after the supply ramp, read only 0.62%, because
the part has not fully settled by then. An NMOS hold now empties the vcore filter with out, so a restart starts
from vcore at zero as at power-up. The same scan then gives 1.18% at slow_cold for pulses of 2.6 to 10 us and
0% at tt (the tt figures with a 0.2 us step), and the pulse case reads 0.35%. The remaining overshoot at
slow_cold was not traced further.

## Glitch rows on 2 pF read the output's ring at slow_cold

`signoff sim signoff/vref.toml enable --corner slow_cold` gives pulse_peak 2.99% against 2%, from the 0.1 us
pulse on 2 pF, with 0% on 50 pF. The same 2 pF deck with no edge on en (run separately) rises 3.00% over the same
window and rings at 51 mV peak to peak by 600 us, which is the oscillation of the class-AB stage on 2 pF with
1 uA of load (the design review, finding 30). The run starts from an operating point and the ring is still
growing at the first pulse, so the level before that pulse lies below the ring's peak. The row stays unmet until
the output stage is damped. disable_peak reads 0.63% on 2 pF at slow_cold for the same reason. With the stage damped, the same
command reads pulse_peak 0% and disable_peak 0.002% at slow_cold (the circuit of commit 77b9643).

## Class-AB stage rang under DC load

With the enable and the redrawn core merged and the class-AB stage as first landed, `signoff sim
signoff/vref.toml stability --corner tt -j 1` gave a least phase margin of -178.1 degrees and a least gain margin
of -6.6 dB over the bench's cases, now that the bench reads every crossing, and `signoff sim signoff/vref.toml
load_step --corner tt` left 35.2 mV peak to peak on 2 pF and 191.7 mV on 10 pF 100 us after a 0 to 1 uA and a
0 to 5 uA step (the design review, finding 30). The pull-up's gate reached vdd only through XPcontrol's 15 nA,
so the pull-up behaved as an inductance in series with the load capacitance. Each candidate below ran on a copy
of the project with its own buffer netlist, by `signoff sim signoff/vref.toml BENCH --corner CORNERS -j 3`, with
the extracted core; only the chosen one was committed.

- Tie from gate to drive, one 30 um MIM unit (about 2 pF), on the resized stage: least gain margin 34.3 to 36.6
  dB and phase margin 93.9 to 94.4 degrees at the three corners, but the least rejection to 10 MHz fell to 2.2 dB
  at slow_cold (3.2 at tt, 3.7 at fast_hot) and the rejection at 10 kHz to 29.2 dB at slow_cold, under the
  specification's 30 dB. The tie hands drive's supply ripple to the pull-up's gate-source voltage above a few
  tens of kilohertz, as finding 45 estimated. Dropped.
- Series R-C from gate to vdd, 16 kOhm and one MIM unit (1.8 pF), and 64 kOhm and one unit: gain margin 16.3
  and 21.9 dB at tt, noise 67.1 and 67.0 uVrms at tt, but the 64 kOhm form left 17.0 dB of least rejection at
  slow_cold against 20. With 16 kOhm and two units (3.6 pF) the noise was 69.1 uVrms at tt.
- Series R-C from gate to vdd, 16 kOhm and four units (7.2 pF), chosen: gain margin 34.9 to 40.2 dB, phase
  margin 89.6 to 94.4 degrees, ring at most 0.084 mV, least rejection 26.1 dB at slow_cold, psrr_1k 60.7 dB at
  slow_cold, noise 68.2 uVrms at tt, and the brown-out overshoot at slow_cold 0.39% with a 20 ns step over each
  event (first run of the resized stage). The capacitor keeps the gate referred to vdd at every frequency and
  the resistor sets the gate's impedance at the resonance. It costs no current, but about 4 uVrms of noise at tt
  against the same stage undamped (64.5 uVrms), which the other forms above did not recover.

## Sink margin against the 6.5 uA row

Scaling the class-AB stack and control devices to 20 um2 or more (finding 36) left the sink's spread at about
0.06 uA (sigma of 30 samples at slow_cold, code 63, 1 uA of load), most of it from the bias current, whose sigma
is 4.7% there and which every feed of the control copies. A mean near 1.2 uA at slow_cold is needed for every
sample to stay above 1 uA. Each attempt below is a copy of the project run by `signoff sim signoff/vref.toml iq
--corner tt` and `signoff sim signoff/vref.toml sink --corner slow_cold`, both with 30 samples.

- Both control feeds (XPfeed and its copy) at 60 nA instead of 0.12 uA: 6.26 uA at tt, but XNO fell to 0.90 uA
  at slow_cold in the stability bench and the noise rose to 70.8 uVrms at tt (noise bench), over the 70 row. The
  n-side stack's and XNsink_p's noise reach out with a larger gain once XNcontrol runs at a lower current.
- Both feeds at 0.10 uA, XNcontrol scaled with them: 6.43 uA at tt, but 7 of 30 samples under 1 uA at slow_cold
  (least 0.964 uA).
- Feeds at 0.12 uA, XNcontrol at W 6.2 and the limit's XPsense at L 16 (12 nA less): 6.48 uA at tt, least of 30 samples 1.019 uA at slow_cold, a mean near
  1.14 uA.
- The same with the input tail at two units instead of three: 6.25 uA at tt with noise 68.8 uVrms, but psrr_1k 55.8 dB at
  slow_cold, 0.8 dB above its row.
- Chosen: the tail at two and a half units (0.59 uA) and XNcontrol at W 6.6, which moves 0.12 uA from the first
  stage to the sink; its figures are in the design notes.

## Supply curve read a stale point at fast_hot

`make plots` on commit cc35161 stopped at the supply curve: the curve_supply bench printed nan at fast_hot. Its DC
sweep of the supply from zero stored points at 0.24 to 0.35 V with v(vdd) at 1.8 V and out near 0.1 V, the
solution of another supply, left there by the solver's source stepping, and those points fell inside the bench's
1.62 to 1.98 V window by their v(vdd) and failed its live check. A sweep down from 1.98 V to zero showed the same
points under signoff's simulator settings (compatibility mode hsa), though not without them. The bench now
sweeps down from 1.98 V to 0.8 V, which still holds the drop-out near 1.35 V, and any point whose supply is not
the one the sweep set makes the bench print nan. The live check replaces the points below 1.62 V by each window's
lower edge instead of lifting them by it, since out a few picovolts below zero failed the lifted check.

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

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

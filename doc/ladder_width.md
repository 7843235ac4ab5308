# Trim ladder width

The trim ladder's res_high_po segments are 1.41 um wide, down from 5.73 um. The ladder keeps its total of 0.5 MOhm,
so its thermal noise and its 1.6 uA at 0.8 V stay as they were, and the poly of its segments falls from
48,970 um2 to 2,704 um2. At 1.41 um, 221 Ohm of each 712 Ohm unit lies in the unit's two contact heads. The heads have no
temperature coefficient in the kit's model, and their mismatch scales with the width alone, so they set most of a
unit's mismatch. Each leg of the fixed sections keeps the squares of a 50 um leg at 5.73 um, which gives legs of
about 12.2 um and nearly the same leg count.

| Ladder | 5.73 um | 1.41 um |
|---|---|---|
| Segments (units, top legs, bottom legs) | 220 (63, 112, 45) | 210 (63, 105, 42) |
| Unit | 712.25 Ohm, l = 11.290 um | 712.02 Ohm, l = 1.885 um |
| Contact heads of one unit | 58.8 Ohm | 221.0 Ohm |
| Top and bottom legs | l = 50.065 and 49.505 um | l = 12.260 and 12.175 um |
| R_total at tt and 27 C | 500.1 kOhm | 499.9 kOhm |
| Worst predicted ratio error | -0.0029 % of r0 | 0.0084 % of r0 |
| Poly of the segments, sum of w l | 48,970 um2 | 2,704 um2 |

The area falls by a factor of 18 and not 16, because the heads take a larger share of a narrow unit and leave a
shorter body. The figures come from the generator's report (`tclsh scripts/gen_trim.tcl 3.30 5.73` and
`tclsh scripts/gen_trim.tcl 3.30 1.41`). At 5.73 um the generator writes the netlist of commit 65032de again, with
only its comment lines changed.

## Generating the ladder

You build circuits/vref_trim.spice with `make trim`, which passes TRIM_GAIN (3.30) and TRIM_WIDTH (1.41) from the
Makefile to scripts/gen_trim.tcl. The script takes only the kit's widths of 0.35, 0.69, 1.41, 2.85 and 5.73 um. It
stops when a unit would be shorter than 1 um, which rules out 0.35 and 0.69 um at this gain, and when R_total lies
more than 1% from 500 kOhm. `make test` builds the ladder again from the same two values and fails when the
committed netlist differs from the new one.

## Accuracy after trim

Both ladders were run through the trim bench with 30 mismatch samples at each corner. The bench trims each sample
at 27 C and 1.8 V and then sweeps -40 to 85 C and 1.62 to 1.98 V. trimmed_high and trimmed_low are judged on the
mean plus or minus 3 sigma, and the table also gives the single worst sample.

| Figure | Corner | 5.73 um | 1.41 um | Limit |
|---|---|---|---|---|
| trimmed_high, mean + 3 sigma of the highest output | tt | 0.8052 V | 0.8064 V | at most 0.828 V |
| | slow_cold | 0.8060 V | 0.8067 V | |
| | fast_hot | 0.8072 V | 0.8063 V | |
| Highest output of any sample | tt | 0.8043 V | 0.8047 V | |
| | slow_cold | 0.8044 V | 0.8051 V | |
| | fast_hot | 0.8050 V | 0.8059 V | |
| trimmed_low, mean - 3 sigma of the lowest output | tt | 0.7954 V | 0.7956 V | at least 0.772 V |
| | slow_cold | 0.7948 V | 0.7954 V | |
| | fast_hot | 0.7962 V | 0.7972 V | |
| Lowest output of any sample | tt | 0.7973 V | 0.7970 V | |
| | slow_cold | 0.7966 V | 0.7971 V | |
| | fast_hot | 0.7979 V | 0.7981 V | |
| Untrimmed output at code 32, sigma | tt | 4.57 mV | 4.60 mV | none |
| | slow_cold | 4.44 mV | 4.47 mV | |
| | fast_hot | 4.64 mV | 4.68 mV | |
| Trim codes chosen | tt | 29 to 34 | 30 to 34 | |
| | slow_cold | 48 to 52 | 48 to 52 | |
| | fast_hot | 12 to 17 | 12 to 17 | |

Both ladders meet trimmed_high and trimmed_low at every corner with more than 20 mV to spare. The untrimmed sigma
rises by 0.03 to 0.04 mV, which a ladder term of about 0.5 mV sigma added in quadrature explains. That is close to
the ladder's share of 1.8 mV at 3 sigma estimated in Architecture of the threshold-difference voltage reference,
section Ladder width. The trim removes the term at 27 C, and the trimmed figures move by no more than 1.2 mV,
which is within what 30 samples resolve.

## Core headroom under mismatch

The trim bench also reads the core's headroom at every point of its temperature and supply box. It takes the
drain-source voltage of the nsum sink (nsum to vss) and of each of the four ptop cascodes (feed_pa to feed_pd less
ptop), divides it by the thermal voltage at that temperature, and prints the least of each with the temperature
where it occurred (nsum_sink_vds_ut and nsum_sink_temp_c, ptop_cascode_vds_ut and ptop_cascode_temp_c). The rows
nsum_sink_headroom and ptop_cascode_headroom in signoff/vref.toml require at least 4 UT in every one of 30 samples
at tt, slow_cold and fast_hot.

The bench reads the core as extracted from its layout. The four ptop feeds are alike, so the feed nodes carry labels
in the drawn core to keep their schematic names in the extracted netlist. Each reading starts at -1 UT, so a net
that is missing from the netlist gives a failing figure as well as the ngspice error that voids the run. With the
labels, `signoff run signoff/vref_core.toml -j 2 --out build/signoff/vref_core` still ends SIGNOFF PASS, with DRC
clean, LVS matched and the layout fault caught.

| Corner | nsum sink, least | ptop cascodes, least | Samples below 4 UT |
|---|---|---|---|
| tt | 4.93 UT (152 mV) at 85 C | 3.18 UT (64 mV) at -40 C | 26 of 30, ptop cascodes |
| slow_cold | 4.66 UT (144 mV) at 85 C | 5.72 UT (115 mV) at -40 C | none |
| fast_hot | 5.21 UT (161 mV) at 85 C | 1.60 UT (32 mV) at -40 C | 30 of 30, ptop cascodes |

The figures are the 1.41 um runs. The 5.73 um runs give the same values to within 0.001 UT, so the ladder does
not move the core's headroom. The nsum sink meets its row at every corner. The ptop cascodes miss theirs at tt and
fast_hot, where the least reading is at -40 C in every sample, so that row fails with either ladder.

The core's ptop cascode reference was later redrawn as a pfet_01v8_lvt diode (the design review, finding 41). On
that core the CI run on a clean clone of commit d35b2db gives the ptop cascodes at least 8.48 UT (fast_hot) and the
nsum sink at least 4.68 UT (slow_cold) over 30 samples at every corner, and both rows are met.

## Other rows

These runs were made on commit e068f34, whose buffer is still the class-A stage of commit 65032de. With the
1.41 um ladder, `signoff run signoff/vref.toml -j 2 --out build/signoff/vref_full` met every other gating row and
caught all six planted faults, with 64.7 uVrms of noise at tt and the model within 0.16 mV and 0.14 dB of the
transistors. Besides ptop_cascode_headroom, it failed standby_output, which signoff left unmeasured because
0.083 mV against a 10 mV limit looked to it like a missing unit prefix. The same happened with the 5.73 um ladder,
and the enable bench now lists that figure as printed in its unit. The class-AB stage was merged afterwards, and
the README gives the run of the merged design.

## Runs

Every run used the core drawn by `make layout` and the benches and configuration of commit e068f34. Each `signoff sim`
run draws the nominal part and 30 samples with signoff's fixed seeds, and writes its figures to spec/table.md and
spec/values.csv under its output folder.

| Ladder | Commands, for C in tt, slow_cold and fast_hot |
|---|---|
| 1.41 um | `make trim`, then `signoff sim signoff/vref.toml trim --corner C -j 2 --out build/signoff/ladder_1p41_C` |
| 5.73 um | `git show 65032de:circuits/vref_trim.spice > circuits/vref_trim.spice`, then `signoff sim signoff/vref.toml trim --corner C -j 2 --out build/signoff/ladder_5p73_C`, then `make trim` to restore the 1.41 um ladder |

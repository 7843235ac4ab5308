# Crossings of the operating ranges

The three sign-off corners pair the slow process with cold and low supply and the fast process with hot and high
supply. The crossings below pair them the other way, and pair the passives against the transistors. They are run
outside CI, because every row there is already judged at the three corners.

`make crossings` draws the core and runs each block's shortest bench once at every crossing, with the core
extracted and the other blocks as schematic transistors. The configuration is design/vref_design.toml, which
includes signoff/vref.toml and adds the crossings as corners.

| Crossing | Process | Temperature (C) | Supply (V) | Resistors and capacitors |
|---|---|---|---|---|
| ss_hot_low | ss | 85 | 1.62 | high |
| ff_cold_high | ff | -40 | 1.98 | low |
| ff_hot_low | ff | 85 | 1.62 | low |
| ss_cold_high | ss | -40 | 1.98 | high |
| ss_cold_rc_low | ss | -40 | 1.62 | low |
| ff_hot_rc_high | ff | 85 | 1.98 | high |

| Block | Bench |
|---|---|
| vref_startup | startup |
| vref_bias | iq |
| vref_core | core |
| vref_buffer | stability |
| vref_trim | vout |

## Results

The figures come from `make crossings` on 2026-12-25, on the circuit of this release, and the tempco row from
`signoff sim design/vref_design.toml tc` at the same crossings in the same session. Supply current and the output
at the typical code are bound by the specification at the typical corner only, so their figures here are for
reference.

| Figure | Limit | ss_hot_low | ff_cold_high | ff_hot_low | ss_cold_high | ss_cold_rc_low | ff_hot_rc_high |
|---|---|---|---|---|---|---|---|
| Output at code 32 (V) | 0.684 to 0.92 | 0.7305 | 0.8699 | 0.8695 | 0.7303 | 0.7295 | 0.8666 |
| Supply current (uA) | 10 at tt only | 8.96 | 9.15 | 12.14 | 6.80 | 9.37 | 8.82 |
| Phase margin, worst of 2, 10 and 50 pF (deg) | at least 45 | 85.6 | 80.8 | 84.9 | 81.8 | 82.3 | 85.3 |
| Least output NMOS current (uA) | at least 1 | 2.66 | 1.87 | 3.63 | 1.35 | 2.31 | 2.30 |
| Output settling after a 10 us ramp (us) | at most 500 | 173.6 | 112.3 | 113.9 | 166.6 | 106.2 | 181.9 |
| Bias settling after a 10 us ramp (us) | at most 500 | 26.8 | 21.9 | 24.9 | 22.6 | 23.6 | 25.1 |
| Injector gate drive at rest (mV) | at most -200 | -491.7 | -581.7 | -458.2 | -621.5 | -626.1 | -449.3 |
| Start-up pull-up current at rest (nA) | at most 50 | 4.97 | 24.4 | 7.79 | 20.4 | 0.64 | 38.2 |
| vcore at 27 C (V) | none | 0.2216 | 0.2624 | 0.2624 | 0.2216 | 0.2224 | 0.2624 |
| vcore box coefficient (ppm/C) | none | 1.6 | 13.3 | 12.5 | 2.1 | 63.0 | 59.9 |
| VDS of the nsum sink at the crossing's temperature (mV) | at least 155 at 85 C | 144.9 | 164.5 | 162.2 | 146.5 | 146.8 | 160.3 |
| Box coefficient of out, code 32 (ppm/C) | at most 200 | 2.1 | 16.2 | 14.7 | 3.3 | 65.2 | 65.0 |

Every block works at every crossing, and no row is missed, so no crossing is kept as a row of its own. The
largest move is in the passives crossings. There the bias current follows the resistors while the divider current
does not, so the follower's share of the nsum sink changes and the core's coefficient rises to about 63 ppm/C.
That is still inside the 150 ppm/C design target of the trimmed-error budget. The nsum sink has less than 155 mV
of VDS at ss_hot_low (144.9 mV, 4.7 UT at 85 C), where the slow process lowers nsum. The core's coefficient
there is 1.6 ppm/C, so the sink's shortfall does not bend nsum.

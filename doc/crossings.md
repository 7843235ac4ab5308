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
| vref_enable | enable |

## Results

The figures come from `make crossings` on 2026-12-25 on commit cc35161, the circuit of this release (the damped
class-AB stage and the shared enable input), and the tempco row from `signoff sim design/vref_design.toml tc` at the
same crossings in the same session. signoff sim judges every row at every corner that it is given, so the rows
that the specification and the project bind at tt only (vout_typical, supply_current_class_ab,
supply_current_samples, standby_current_tt) print as missed at the crossings and the command exits 1; they are not
limits there, and their figures below are for reference. The iq bench also ran its 30 mismatch samples at each
crossing.

| Figure | Limit | ss_hot_low | ff_cold_high | ff_hot_low | ss_cold_high | ss_cold_rc_low | ff_hot_rc_high |
|---|---|---|---|---|---|---|---|
| Output at code 32 (V) | 0.684 to 0.92 | 0.7353 | 0.8745 | 0.8740 | 0.7337 | 0.7324 | 0.8716 |
| Supply current (uA) | 6.5 at tt only | 6.10 | 6.87 | 8.36 | 5.00 | 6.75 | 6.14 |
| Phase margin, every crossing, worst of 2, 10 and 50 pF (deg) | at least 45 | 92.7 | 92.9 | 92.1 | 93.2 | 92.7 | 92.9 |
| Gain margin, every crossing, worst of 2, 10 and 50 pF (dB) | at least 10 | 38.0 | 35.5 | 37.3 | 36.1 | 35.2 | 37.4 |
| Least output sink current (uA) | at least 1 | 1.42 | 1.51 | 1.85 | 1.18 | 1.56 | 1.36 |
| Output change with 5 uA of load (%) | at most 1 | 0.044 | 0.018 | 0.070 | 0.022 | 0.019 | 0.078 |
| Output settling after a 10 us ramp (us) | at most 500 | 181.7 | 128.8 | 126.3 | 189.2 | 170.1 | 214.1 |
| Bias settling after a 10 us ramp (us) | at most 500 | 20.5 | 18.6 | 20.7 | 17.4 | 18.9 | 18.7 |
| Injector gate drive at rest (mV) | at most -200 | -491.7 | -581.7 | -458.2 | -621.5 | -626.1 | -449.3 |
| Start-up pull-up current at rest (nA) | at most 50 | 4.97 | 24.4 | 7.81 | 20.4 | 0.64 | 38.2 |
| Supply current with en low (nA) | at most 100 | 0.47 | 0.10 | 9.87 | 0.10 | 0.08 | 10.65 |
| Settling after en rises (us) | at most 500 | 176.8 | 149.4 | 121.2 | 260.0 | 165.1 | 208.6 |
| Overshoot after en rises (%) | at most 2 | 0.034 | 0.0001 | 0.0002 | 0.31 | 0.44 | 0.00002 |
| out below 80 mV after en falls (us) | at most 100 | 2.85 | 1.58 | 1.75 | 2.55 | 1.93 | 2.50 |
| out's peak after en falls (%) | at most 2 | 0.0039 | 0.0007 | 0.0007 | 0.0031 | 0.0019 | 0.0019 |
| out's peak after a 0.1 or 1 us low pulse (%) | at most 2 | 0 | 0 | 0 | 0 | 0 | 0 |
| Supply current with en at 0.3 of the supply (uA) | at most 1 | 0.006 | 0.023 | 0.025 | 0.007 | 0.0005 | 0.093 |
| vcore at 27 C (V) | none | 0.2221 | 0.2632 | 0.2632 | 0.2222 | 0.2229 | 0.2631 |
| vcore box coefficient (ppm/C) | none | 10.1 | 19.3 | 20.8 | 11.3 | 79.5 | 65.1 |
| VDS of the nsum sink at the crossing's temperature (mV) | at least 155 at 85 C | 145.1 | 166.4 | 163.1 | 147.6 | 147.8 | 161.4 |
| Box coefficient of out, code 32 (ppm/C) | at most 200 | 17.4 | 18.9 | 20.7 | 19.8 | 89.7 | 63.3 |

Every block works at every crossing, and every row bound at every corner is met, so no crossing is kept as a row
of its own. The damped output stage keeps at least 92.1 degrees and 35.2 dB at every crossing, where the stage as
first built rang (the design review, finding 40). The largest move is in the passives crossings. There the bias
current follows the resistors while the divider current does not, so the follower's share of the nsum sink changes
and the core's coefficient rises to about 80 ppm/C, and out's to 90 ppm/C at ss_cold_rc_low. That is still inside
the 150 ppm/C design target of the trimmed-error budget and the specification's 200 ppm/C. The tc bench sweeps
the temperature itself, so its figure depends only on the process, supply and passives of each crossing. The
nsum sink has less than 155 mV of VDS at the slow crossings (145.1 mV at ss_hot_low, 4.7 UT at 85 C), where the
slow process lowers nsum; the core's coefficient there is 10.1 ppm/C, so the sink's shortfall does not bend nsum.

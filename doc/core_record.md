# Stacked core record

The core stacks the two threshold-difference pairs as drawn in circuits/vref_core.spice. A diode-connected
nfet_01v8 (five units of W=2 L=10) sets g1, and an nfet_01v8_lvt follower (fourteen units of the same size, in its
own p-well tied to nsum) gives nsum = dVN plus the density term of the pair. The follower's drains and its deep
n-well hang on rail, which the top level wires to out. A pfet_01v8 follower (four units of W=4 L=5) lifts ptop
above nsum, and a pfet_01v8_lvt diode (two units of the same size) sets psum = nsum + dVP. Both PMOS share one
n-well at ptop. Ten equal res_high_po units from psum to nsum tap vcore two units above nsum, so b = 0.2.

Both feeds are pbias units with a pfet_01v8_lvt cascode (W=8 L=4) whose gate, pcascode, comes from a wide
pfet_01v8 diode on a quarter-unit nbias sink. The cascodes hold each feed at 0.19 V or more and themselves at
0.13 V or more at slow_cold from -40 to 85 C, in operating-point decks of the core on its bias that were run
while the cascodes were sized and are not among the project's benches.

All figures below come from `make record`, which runs the core bench and the core_flicker bench on the schematic
of the final core at tt, slow_cold and fast_hot, on 2026-12-25. The bench runs the core on the real vref_bias and
vref_startup, with a 75 pF capacitor on vcore in place of the buffer's input filter and rail held at 0.8 V
through 1 kOhm, as the trimmed output holds it. The corner fixes process, supply and passives, and the bench
sweeps temperature from -40 to 85 C itself. Slopes are the end-point difference over 125 K. Noise is integrated
from 100 Hz to 100 kHz at vcore and at the corner's own temperature. The flicker table comes from the core_flicker bench, which probes devices by instance name and so runs on the
schematic only. The drawn core's own figures are in doc/vref_core_layout.md.

## Operating points

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| Bias current, unit mirror (uA) | 0.239 | 0.175 | 0.321 |
| nsum at -40 / 27 / 85 C (V) | 0.1554 / 0.1539 / 0.1534 | 0.1466 / 0.1454 / 0.1449 | 0.1645 / 0.1627 / 0.1622 |
| dVP = psum - nsum at -40 / 27 / 85 C (V) | 0.4346 / 0.4411 / 0.4452 | 0.3752 / 0.3810 / 0.3840 | 0.4918 / 0.4987 / 0.5034 |
| nsum slope (uV/K) | -16.7 | -13.8 | -18.6 |
| dVP slope (uV/K) | +84.8 | +69.7 | +92.5 |
| vcore at 27 C (V) | 0.2421 | 0.2216 | 0.2624 |
| vcore box coefficient (ppm/C) | 8.1 | 1.6 | 13.3 |
| VDS of the nsum sink at the corner temperature (mV) | 153.9 | 146.6 | 162.2 |

Against tt, nsum shifts by -8.5 mV at slow_cold and +8.8 mV at fast_hot, and dVP by -60.1 mV and +57.6 mV.

## Flicker noise by device group

Integrated flicker noise at vcore, in uVrms, each group the root sum of its units.

| Group | tt | slow_cold | fast_hot |
|---|---|---|---|
| nfet_01v8 diode | 5.03 | 5.70 | 4.55 |
| nfet_01v8_lvt follower | 0.90 | 0.84 | 0.97 |
| nsum sink | 3.10 | 3.27 | 3.00 |
| psum sink | 1.73 | 1.72 | 1.72 |
| NMOS pair feed | 1.08 | 1.31 | 0.91 |
| PMOS pair feed | 0.72 | 0.81 | 0.63 |
| pfet_01v8 follower | 0.81 | 0.74 | 0.85 |
| pfet_01v8_lvt diode | 0.64 | 0.60 | 0.65 |
| total noise at vcore, every source | 13.2 | 12.7 | 13.6 |

The total includes the bias block, the cascodes and the thermal noise of the divider. At out, 13.2 uVrms becomes
about 44 uVrms.

## Choice of b, k and G0

The temperature coefficient of vcore = nsum + b dVP is zero when b = -(nsum slope)/(dVP slope). At tt that is
16.7 / 84.8 = 0.197, and the same arithmetic gives 0.198 at slow_cold and 0.202 at fast_hot, so b = 0.2 is kept
as two units of ten. The core's residual bow is then under 14 ppm/C at every corner.

With rail at out, the follower runs at 0.65 V of drain voltage instead of 1.65 V. The lower drain voltage raised
its gate-source voltage, and with the old k the nsum slope fell to -10.9 uV/K, which would have needed b near 0.11
and a G0 near 4, with 23% more noise gain. The cascoded feeds then moved the nsum slope the other way. The NMOS
density ratio is k = 14/5 = 2.8 again, which gives the slopes above, and leaves the sink 162 mV of VDS at fast_hot,
above the 5 UT (155 mV) headroom line.

The PMOS pair has the pfet_01v8 follower at three times the W/L of the lvt diode, which brings the PTAT part of
dVP down to about +85 uV/K, so that b stays at 0.2.

G0 = 0.8 V / 0.2421 V = 3.30, so the ladder is generated for G0 = 3.30. In the whole circuit at tt, code 32 and
27 C (`signoff sim signoff/vref.toml iq --corner tt`), vcore then settles at 0.2421 V and out at 0.7999 V. With
G0 = 3.36, out had sat at 0.815 V and vcore 0.3 mV higher, since rail carries out's level into nsum. The ss corner
lowers vcore by 8.5% and ff raises it by 8.4%, inside the 9.5% line of the low-side spread budget.

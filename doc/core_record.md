# Stacked core record

The core stacks the two threshold-difference pairs as drawn in circuits/vref_core.spice. A diode-connected
nfet_01v8 (five units of W=2 L=10) sets g1, and an nfet_01v8_lvt follower (fourteen units of the same size, in its
own p-well tied to nsum) gives nsum = dVN plus the density term of the pair. The follower's drains and its deep
n-well hang on rail, which the top level wires to out. A pfet_01v8 follower (four units of W=3.6 L=5) lifts ptop
above nsum, and a pfet_01v8_lvt diode (two units of W=4 L=5) sets psum = nsum + dVP. Both PMOS share one n-well
at ptop. Ten equal res_high_po units from psum to nsum tap vcore two units above nsum, so b = 0.2.

Both feeds are pbias units with a pfet_01v8_lvt cascode (W=8 L=4). The cascodes' gate, pcascode, comes from a
pfet_01v8_lvt diode (W=1 L=16) on a half-unit nbias sink, which runs at sixteen times the cascodes' current
density. The feed below each cascode therefore gets about n UT ln 16 plus the threshold difference between L = 16
and L = 4, and the cascode gets the rest of the room above ptop. Both shares come from one device type and a
density ratio, so the process corner hardly moves them.

| Headroom at 1.62 V, nominal part | tt | slow_cold | fast_hot |
|---|---|---|---|
| least VSD of a ptop feed, at -40 C (mV) | 149 | 137 | 167 |
| least VSD of a ptop cascode, at -40 C (mV) | 209 | 220 | 189 |

These come from operating-point decks of the core on its bias at the corner's process, 1.62 V and -40 to 85 C,
run separately on the cells of the record run below. They are not among the project's benches. The trim bench
reads the cascodes over 30 samples (ptop_cascode_headroom).

All other figures come from `make record`, which runs the core bench and the core_flicker bench on the schematic
of the final core at tt, slow_cold and fast_hot (`signoff sim design/vref_design.toml core core_flicker
--schematic --corner tt,slow_cold,fast_hot`). The bench runs the core on the real vref_bias and vref_startup, with
a 75 pF capacitor on vcore in place of the buffer's input filter and rail held at 0.8 V through 1 kOhm, as the
trimmed output holds it. The corner fixes process, supply and passives, and the bench sweeps temperature from -40
to 85 C itself. Slopes are the end-point difference over 125 K. Noise is integrated from 100 Hz to 100 kHz at
vcore and at the corner's own temperature. The flicker table comes from the core_flicker bench, which probes
devices by instance name and so runs on the schematic only. The drawn core's own figures are in
the drawn core notes.

## Operating points

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| Bias current, unit mirror (uA) | 0.239 | 0.175 | 0.319 |
| nsum at -40 / 27 / 85 C (V) | 0.1570 / 0.1548 / 0.1539 | 0.1478 / 0.1460 / 0.1450 | 0.1664 / 0.1638 / 0.1630 |
| dVP = psum - nsum at -40 / 27 / 85 C (V) | 0.4302 / 0.4396 / 0.4460 | 0.3718 / 0.3808 / 0.3868 | 0.4870 / 0.4968 / 0.5032 |
| nsum slope (uV/K) | -25.3 | -22.0 | -27.6 |
| dVP slope (uV/K) | +126.3 | +120.1 | +129.6 |
| vcore at 27 C (V) | 0.2428 | 0.2221 | 0.2632 |
| vcore box coefficient (ppm/C) | 10.8 | 10.1 | 19.4 |
| VDS of the nsum sink at the corner temperature (mV) | 154.8 | 147.8 | 163.0 |

Against tt, nsum shifts by -8.8 mV at slow_cold and +9.0 mV at fast_hot, and dVP by -58.8 mV and +57.2 mV.

## Flicker noise by device group

Integrated flicker noise at vcore, in uVrms, each group the root sum of its units.

| Group | tt | slow_cold | fast_hot |
|---|---|---|---|
| nfet_01v8 diode | 5.37 | 6.20 | 4.83 |
| nfet_01v8_lvt follower | 0.89 | 0.83 | 0.97 |
| nsum sink | 3.19 | 3.40 | 3.09 |
| psum sink | 1.79 | 1.82 | 1.76 |
| NMOS pair feed | 0.97 | 1.17 | 0.84 |
| PMOS pair feed | 0.65 | 0.72 | 0.58 |
| pfet_01v8 follower | 0.85 | 0.78 | 0.90 |
| pfet_01v8_lvt diode | 0.63 | 0.60 | 0.65 |
| total noise at vcore, every source | 13.6 | 13.3 | 14.0 |

The total includes the bias block, the cascodes and the thermal noise of the divider. At out, 13.6 uVrms becomes
about 45 uVrms.

## Choice of b, k and G0

The temperature coefficient of vcore = nsum + b dVP is zero when b = -(nsum slope)/(dVP slope). At tt that is
25.3 / 126.3 = 0.200, and the same arithmetic gives 0.183 at slow_cold and 0.213 at fast_hot, so b = 0.2 is kept
as two units of ten. The core's residual bow is then under 20 ppm/C at every corner.

The feeds lose part of their current with the cascode reference above, because they now run with a few UT of
drain voltage, and the pfet_01v8 follower carries what the four ptop feeds leave after the psum sink and the
divider. It therefore lost a larger share of its current than any other branch, which raised the PTAT part of
dVP. The half-unit reference sink gives the feeds back most of their current, and the follower's W/L at 1.8
times the lvt diode's (W = 3.6 against 4) brings the dVP slope back to five times the nsum slope, so that b stays
at 0.2 and vcore stays near 0.2428 V. The design failures give the steps that led here.

With rail at out, the follower runs at 0.65 V of drain voltage instead of 1.65 V. The lower drain voltage raised
its gate-source voltage, and with the old k the nsum slope fell to -10.9 uV/K, which would have needed b near 0.11
and a G0 near 4, with 23% more noise gain. The cascoded feeds then moved the nsum slope the other way. The NMOS
density ratio is k = 14/5 = 2.8 again, which leaves the sink 163 mV of VDS at fast_hot, above the 5 UT (155 mV)
headroom line.

G0 = 0.8 V / 0.2428 V = 3.30, so the ladder stays generated for G0 = 3.30. In the whole circuit at tt, code 32 and
27 C (`signoff sim signoff/vref.toml vout --corner tt`, extracted core), out is 0.8027 V. The ss corner lowers
vcore by 8.5% and ff raises it by 8.4%, inside the 9.5% line of the low-side spread budget.

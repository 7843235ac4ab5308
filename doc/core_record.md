# Stacked core record

The core stacks the two threshold-difference pairs as drawn in circuits/vref_core.spice. A diode-connected
nfet_01v8 (five units of W=2 L=10) sets g1, and an nfet_01v8_lvt follower (fourteen units of the same size, in its
own p-well tied to nsum) gives nsum = dVN plus the density term of the pair. A pfet_01v8 follower (four units of W=4 L=5)
lifts ptop above nsum, and a pfet_01v8_lvt diode (two units of the same size) sets psum = nsum + dVP. Both PMOS share one
n-well at ptop. Ten equal res_high_po units from psum to nsum tap vcore two units above nsum, so b = 0.2.

All figures below come from the core bench, `signoff sim signoff/vref.toml core --corner CORNER`, run on
2026-12-25 with the final core at tt, slow_cold and fast_hot. The flicker table came from the same run; its
per-group sums now sit in the core_flicker bench (`signoff sim signoff/vref.toml core_flicker --corner CORNER`),
because they probe devices by instance name, which only the schematic keeps. The bench runs the core on the real vref_bias and
vref_startup, with a 75 pF capacitor on vcore in place of the buffer's input filter. The corner fixes process,
supply and passives, and the bench sweeps temperature from -40 to 85 C itself. Slopes are the end-point
difference over 125 K. Noise is integrated from 100 Hz to 100 kHz at vcore and at the corner's own temperature,
and it is multiplied by G0 (3.22) at out.

## Operating points

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| Bias current, unit mirror (uA) | 0.249 | 0.182 | 0.336 |
| nsum at -40 / 27 / 85 C (V) | 0.1611 / 0.1595 / 0.1587 | 0.1514 / 0.1500 / 0.1492 | 0.1708 / 0.1691 / 0.1685 |
| dVP = psum - nsum at -40 / 27 / 85 C (V) | 0.4377 / 0.4445 / 0.4495 | 0.3771 / 0.3844 / 0.3894 | 0.4962 / 0.5026 / 0.5075 |
| nsum slope (uV/K) | -18.7 | -17.8 | -18.3 |
| dVP slope (uV/K) | +94.6 | +98.5 | +91.1 |
| psum slope (uV/K) | +75.9 | +80.8 | +72.8 |
| vcore at 27 C (V) | 0.2484 | 0.2268 | 0.2696 |
| vcore box coefficient (ppm/C) | 9.4 | 8.9 | 12.9 |
| VDS of the nsum sink at the corner temperature (mV) | 159.5 | 151.4 | 168.5 |

Against tt, nsum shifts by -9.5 mV at slow_cold and +9.6 mV at fast_hot, and dVP by -60.2 mV and +58.1 mV. The
dVP shift is smaller than the 80 mV that the corner cards suggest, because the L = 5 um PMOS pair sits well away from
the short-channel end of the pfet_01v8_lvt shift.

## Flicker noise by device group

Integrated flicker noise at vcore, in uVrms, each group the root sum of its units.

| Group | tt | slow_cold | fast_hot |
|---|---|---|---|
| nfet_01v8 diode | 4.74 | 5.37 | 4.29 |
| nfet_01v8_lvt follower | 0.91 | 0.84 | 0.99 |
| nsum sink | 3.02 | 3.17 | 2.93 |
| psum sink | 1.69 | 1.68 | 1.69 |
| NMOS pair feed | 1.22 | 1.44 | 1.08 |
| PMOS pair feed | 0.78 | 0.82 | 0.72 |
| pfet_01v8 follower | 0.79 | 0.72 | 0.83 |
| pfet_01v8_lvt diode | 0.63 | 0.60 | 0.65 |
| total noise at vcore, every source | 12.7 | 12.2 | 13.2 |

The total includes the bias block and the thermal noise of the divider. At out, 12.7 uVrms becomes about 41 uVrms.

## Choice of b, k and G0

The temperature coefficient of vcore = nsum + b dVP is zero when b = -(nsum slope)/(dVP slope). At tt that is
18.7 / 94.6 = 0.198, and the same arithmetic gives 0.181 at slow_cold and 0.201 at fast_hot, so b = 0.2 is taken
as two units of ten. The core's residual bow is then under 13 ppm/C at every corner.

The NMOS density ratio is k = 14/5 = 2.8. Taking out the density term n UT ln(2.9) with n = 1.3 from the measured
nsum leaves a dVN of about 0.12 V with a slope of about -0.14 mV/K at equal density, so the k of 7 or more in the architecture would add n UT ln(2.5), about +0.10 mV/K, and make nsum rise
with temperature like dVP. No positive b could then cancel the slope. k = 2.8 keeps nsum slightly falling and still
leaves the sink 168 mV of VDS at fast_hot, above the 5 UT (155 mV) headroom line. The follower runs at about
0.48 uA against the diode's 0.5 uA, because the nsum sink also carries the 0.32 uA divider current.

The PMOS pair has the pfet_01v8 follower at three times the W/L of the lvt diode, which brings the PTAT part of
dVP down to about +95 uV/K, so that b stays at 0.2 instead of near 0.1 with a much larger curvature.

G0 = 0.8 V / vcore(tt, 27 C) = 0.8 / 0.2484 = 3.221, so the ladder is generated for G0 = 3.22. The ss corner
lowers vcore by 8.7% and ff raises it by 8.5%, inside the 9.5% line of the low-side spread budget.

# Departures from the architecture

The ports, blocks and the b divider are as the architecture gives them. Where the simulations show a number of the
architecture to be wrong for this kit, the number is kept here with the run that showed it.

## NMOS density ratio

The architecture asks for k of 7 or more on the NMOS pair. The core bench (`signoff sim signoff/vref.toml core`,
tt, slow_cold and fast_hot) shows that the kit's dVN is already large enough at k = 2.8 to give the nsum sink 168 mV
of VDS at fast_hot, and that k = 7 would make nsum rise with temperature, so that no positive b cancels it. The
arithmetic is in the core record.

## Core sinks

The nsum and psum sinks are mirrored from the core's own nfet_01v8 diode and not from nbias, for noise (see the
design failures). The core therefore leaves its nbias port unconnected inside. The port stays, so that the block
keeps the interface of the architecture.

## Supply current

`signoff run signoff/vref.toml` gives 9.07 uA at tt against the 10 uA limit and the 8.75 uA budget. The buffer's
first stage runs at 1.5 uA instead of 1.0 uA, because at 1.0 uA its input pair and mirror load alone gave over
150 uVrms of output noise (design failures, output noise).

## Noise budget

The noise bench's contributor split in the CI run named in the README gives, at tt and code 32, 36.5 uVrms from the
core, 34.0 from the buffer, 29.7 from the bias, 27.2 from the ladder and its switches, and 64.1 in all, against the
budget's 64. The bias line is well over its 10 uVrms, mostly from the bias block's two unit diodes (16.5 uVrms from
the pfet_01v8_lvt diode and 15.7 from the nfet_01v8 diode). The core gives 36.5 uVrms against the 36 that its two lines
(30 for the pairs and 20 for the divider) add up to, so it is just over. The buffer (35) and ladder lines (40 and
10) hold.

## Bias branch headroom

The bias block's headroom line (VSG of the pfet_01v8_lvt plus VGS of the nfet_01v8 plus I R, at most 1.45 V at
slow_cold) came to 1.54 V in a standalone deck run while the block was designed, which is not one of the project's
benches. The two unit devices of the bias lines alone take about 1.47 V there. No branch stacks all three drops,
since the ratio devices and the mirror each carry their own drain voltage, and the bias still runs at 1.62 V and
-40 C in every bench at slow_cold. The line is left as it stands and is not claimed met.

## Trim ratio at code 63

The equation r(code) = r0 (1 - 0.0047 (code - 32)) gives r(63) = 0.8543 r0, and the ladder is built to the
equation. The figure 0.854 in the architecture is the same value rounded.

## Ladder capacitor

No capacitor is placed across the upper ladder, so the loop keeps its feedback factor of 1/G0 at every frequency
below the buffer's own poles.

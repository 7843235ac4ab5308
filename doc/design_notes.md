# Departures from the architecture

The ports, blocks and the b divider are as the architecture gives them. Where the simulations show a number of the
architecture to be wrong for this kit, the number is kept here with the run that showed it.

## NMOS density ratio

The architecture asks for k of 7 or more on the NMOS pair. The core bench (`signoff sim signoff/vref.toml core`,
tt, slow_cold and fast_hot) shows that the kit's dVN is already large enough at k = 2.8 to give the nsum sink 162 mV
of VDS at fast_hot, and that k = 7 would make nsum rise with temperature, so that no positive b cancels it. The
arithmetic is in the core record.

## Core sinks and nbias

The nsum and psum sinks are mirrored from the core's own nfet_01v8 diode and not from nbias, for noise (see the
design failures). nbias feeds only the quarter-unit sink of the cascode reference inside the core. Taking that sink
from g1 instead would give the core a second zero-current state, since g1 needs the cascoded NMOS-pair feed.

## Cascodes

The architecture has no cascode. The bias ratio devices and both core feeds are cascoded, because with the
follower's drain on rail the supply still reached vcore through them (design failures, supply rejection at
1 kHz). The feeds' cascodes take part of the 0.35 V that lies between ptop and vdd at slow_cold, so they are
pfet_01v8_lvt at W/L = 2, deep in weak inversion, where 0.13 V saturates them. The headroom line for the core top
(nsum + VSG of the pfet_01v8 + VSD,sat of the ptop source, at most 1.57 V) holds with the cascode's drop inside the
source's VSD.

## Buffer input pair

The architecture gives the buffer a pfet_01v8_lvt input pair. The pair is pfet_01v8 in its own well tied to tail.
An lvt pair with its bulk on vdd coupled the supply onto vcore through its gate-bulk capacitance, and with its bulk
on tail it had only 53 mV of drain-source voltage at fast_hot. The pfet_01v8 pair keeps at least 0.64 V there, and
its Pelgrom coefficient (5.86 mV um against 10.9) halves the pair's offset for the same 190 um2. The headroom line
for the buffer input (vcore + VSG + VSD,sat of the tail, at most 1.57 V at slow_cold) gives about 1.47 V, since the
tail sits at 1.37 V there. The price is a higher supply at which the first stage starts to work, which shows in a
brown-out to 0.9 V (design failures).

## Output source

The architecture sizes the output source at about 4.9 uA at tt. With the core follower on rail the source also
feeds the follower, and it has 24 bias units (about 5.7 uA at tt), which leave the output NMOS 1.29 uA at
slow_cold, code 63 and 1 uA of load (stability bench, output_nmos_current).

## Supply current

The iq bench (`signoff sim signoff/vref.toml iq --corner tt`) gives 9.12 uA at tt against the 10 uA limit and the 8.75 uA budget. The buffer's first stage runs at
1.5 uA instead of 1.0 uA, because at 1.0 uA its input pair and mirror load alone gave over 150 uVrms of output noise
(design failures, output noise). The core's follower current, which the core's 2.2 uA line carried, now comes
through the output source. The cascode reference and the drive clamp add about 0.06 and 0.03 uA.

## Noise budget

The noise bench's contributor split (`signoff sim signoff/vref.toml noise`, extracted core) gives, at tt and code
32, 38.8 uVrms from the core, 37.2 from the buffer, 27.9 from the bias, 26.7 from the ladder and its switches, and
66.2 in all, against the budget's 64. The two largest devices are the buffer's input pair (21.0 uVrms each). The
bias line is well over its 10 uVrms, mostly from the bias block's two unit diodes (15.4 uVrms from the
pfet_01v8_lvt diode and 14.9 from the nfet_01v8 diode). The core is over the 36 uVrms that its two lines add up to,
and the buffer is just over its 35.

## Bias branch headroom

The bias block's headroom line (VSG of the pfet_01v8_lvt plus VGS of the nfet_01v8 plus I R, at most 1.45 V at
slow_cold) came to 1.54 V in a standalone deck run while the block was designed, which is not one of the project's
benches. The two unit devices of the bias lines alone take about 1.47 V there. No branch stacks all three drops,
since the ratio devices and the mirror each carry their own drain voltage. The ratio cascode sits between pbias
(0.81 V at slow_cold) and the ratio drains (0.21 V), and the bias still runs at 1.62 V and -40 C in every bench at
slow_cold. The line is left as it stands and is not claimed met.

## Trim ratio at code 63

The equation r(code) = r0 (1 - 0.0047 (code - 32)) gives r(63) = 0.8543 r0, and the ladder is built to the
equation. The figure 0.854 in the architecture is the same value rounded.

## Ladder capacitor

No capacitor is placed across the upper ladder, so the loop keeps its feedback factor of 1/G0 at every frequency
below the buffer's own poles.

# Drawn core

The threshold-difference core (circuits/vref_core.spice) is drawn by layout/vref_core.tcl, a Magic script that
places the kit's generated devices and joins them with explicit boxes of metal. `make layout` runs the script in
batch and writes build/layout/vref_core.gds, which `signoff run signoff/vref_core.toml` checks against the
schematic. The GDS is never edited by hand. You change the script and run `make layout` again.

![The drawn core](vref_core_layout.png)

The picture is made by `make layout-png`, which runs scripts/layout_png.py on build/layout/vref_core.gds.

## Floorplan

The block is about 172 um wide and 68 um tall inside a p+ guard ring. The divider's 140 um res_high_po units,
drawn straight, run along the bottom. Above them the NMOS pair and its sinks take the left half, and a column of
pfets takes the right. The width is set by that column, whose eight W = 8 um cascodes stand in one row.

| Part | Bottom to top |
|---|---|
| Across the block | the divider, twelve res_high_po units one above the other at 1 um pitch, with its metal2 tracks to psum, nsum and vcore at the right-hand heads |
| Left | 13 nfet_01v8 sinks, with the cascode reference sink at their right-hand end, then the NMOS pair, 21 p-well islands on one deep n-well |
| Right | 8 PMOS-pair units in one n-well at ptop, then 8 cascodes and 8 feeds in one n-well at vdd, and the cascode reference diode standing upright above the feeds in a narrow arm of that well |

The top right corner holds only the cascode reference diode, because the pfet column is lower than the
left-hand stack, which sets the height. The column cannot move left under the NMOS pair either, since its n-well
at vdd must keep 4.5 um from the deep n-well (nwell.7).

Every transistor is turned by 90 degrees, so that its W runs along the row and its two diffusion contacts face
the routing channels above and below the row. The channels hold the buses.

| Layer | Use |
|---|---|
| metal1 | device pins, gate-to-contact links of diodes and dummies, feed-to-cascode links, tap strips, guard ring |
| metal2 | stubs from the device pins to the buses, divider tracks |
| metal3 | buses along the channels |
| metal4 | straps that join the buses of one net across bands |

## Common-centroid patterns

Each array is listed in slot order, left to right (the divider bottom to top). X is a dummy. In every array both
groups of a pair or mirror have their centroid on the same slot.

| Array | Pattern | Groups | Centroid |
|---|---|---|---|
| NMOS pair | `X F D F F F D F F F D F F F D F F F D F X` | F nfet_01v8_lvt follower (14), D nfet_01v8 diode (5) | slot 10 |
| Sinks | `X N N P N N P N N P N N X` | N nsum sink (8), P psum sink (3) | slot 6 |
| Feeds | `X P N P P N P X` | P ptop feed (4), N g1 feed (2) | slot 3.5 |
| Cascodes | `X P N P P N P X` | P ptop cascode (4), N g1 cascode (2) | slot 3.5 |
| PMOS pair | `X F P F F P F X` | F pfet_01v8 follower (4, W = 3.6 um), P pfet_01v8_lvt diode (2, W = 4 um) | slot 3.5 |
| Divider | `X R1 R2 R10 R3 R4 R5 R6 R9 R7 R8 X` | R9 and R10 below vcore (2), R1 to R8 above it (8) | row 5.5 |

The diode count of the NMOS pair is odd and the follower count even, so the diodes take the centre slot and every
fourth slot either side of it, and the followers fill the other slots, which are symmetric about the centre too.
The sink array is centred under that centre slot, so the g1 diode and both sinks share one centroid in x. In y
the two arrays are about 25 um apart, which the mirror does not cancel.

Each feed stands straight above its own cascode, at the cascodes' pitch of 9.4 um, so the two rows have one
pattern and each feed node (feed_na, feed_nb, feed_pa to feed_pd) is a metal1 link under 2 um long. The PMOS pair
is centred under the same columns. Its followers are narrower than its diodes, so the script gives each kind
its own gate pads. The cascode reference, a pfet_01v8_lvt diode (W = 1 um, L = 16 um) between the first two feed
columns, and its nfet_01v8 sink (W = 1 um, L = 8 um) at the right-hand end of the sink row, are matched to
nothing and have no dummies. The diode's drain stub runs down over its own gate to the pcascode bus below the
feeds' vdd and pbias buses.

## Wells of the NMOS pair

Each NMOS-pair unit sits in its own p-well island, 3.2 um wide and 11.7 um tall, on one deep n-well. The islands
are separated by 0.9 um n-well strips and closed by an n-well ring that overlaps the deep n-well by 0.4 um
outside and 1.03 um inside. A p+ tap strip below each unit's source is joined to the source in li, so a follower
island is at nsum and a diode island at vss, as the bulk terminals of the schematic say. All 21 islands are
alike, so a follower and a diode see the same well edges at the same distances. Each island has its own tap, so
no island depends on its neighbour.

The ring carries an n+ tap all round and is tied to rail, never to vdd. Rail is the reference output, which the
buffer holds at 0.8 V. Tied to vdd, the deep n-well would couple the supply into nsum through its junction with
the follower islands (most of the 69 fF between nsum and rail in the extraction), and nsum reaches vcore through
the divider.

## Dummies

Every array ends in a dummy at each side. Each dummy has gate, source, drain and bulk on one net, so LVS drops
it.

| Array | Dummy | Net |
|---|---|---|
| NMOS pair | nfet_01v8_lvt in its own island | vss |
| Sinks | nfet_01v8, W = 4 um, L = 20 um | vss |
| Feeds | pfet_01v8_lvt, W = 2 um, L = 8 um | vdd |
| Cascodes | pfet_01v8_lvt, W = 8 um, L = 4 um | vdd |
| PMOS pair | pfet_01v8, W = 4 um, L = 5 um | ptop |
| Divider | res_high_po, both heads | vss |

The PMOS-pair dummies are tied to ptop, the net of the n-well that they share with the pair. A dummy at a
supply would need a well of its own, whose edge would then sit next to the end units of the pair.

## Guard ring and taps

A p+ ring with li and metal1 runs round the block at vss. Each array has taps beside it.

| Array | Well taps | Substrate taps |
|---|---|---|
| NMOS pair | one p+ strip in each island, n+ all round the ring | a strip under the ring, joined to the guard ring |
| Sinks | none, the sinks sit in the substrate | strips below and above the array, joined to the guard ring |
| Cascode reference sink | none | the sinks' two strips, which run on past it |
| Feeds and cascode reference diode | an n+ strip between them, joined to their sources in li, and a short n+ strip above the diode's drain | a strip to the right of the n-well, joined to the guard ring in metal1 |
| Cascodes | an n+ strip above the sources, joined in li to the two dummies only | the same strip as the feeds |
| PMOS pair | an n+ strip above the sources, joined to them in li | a strip to the right, joined to the guard ring in metal1 |
| Divider | none | strips below and above, joined to both sides of the guard ring |

The cascodes' sources are the feed nodes, not vdd, so their n+ strip is joined only to the dummy cascodes. The
dummies' links take it up to the dummy feeds, whose gate, drain and source are joined to the vdd bus.

The sinks have a second strip above their drains because the far end of a 20 um unit is otherwise more than
15 um from a p+ tap, the latch-up limit in Magic's rules. The reference diode's short n+ strip above its drain
is there for the same limit on n+ taps, since its drain lies 16 um from the feeds' strip. Only vss taps the
substrate.

## Ports

All ports are labelled on metal in the top cell vref_core. The six feed nodes (feed_na, feed_nb and feed_pa to
feed_pd) carry labels on their metal1 links as well, without ports. The four ptop feeds are alike, so LVS alone
cannot give them their schematic names, and the trim bench needs those names to read the cascodes' headroom.

| Port | Layer | Place |
|---|---|---|
| vdd | metal3 | bus above the feeds |
| vss | metal1 | bottom side of the guard ring |
| pbias | metal3 | outer bus above the feeds |
| nbias | metal3 | a piece above the cascode reference sink, joined to its gate |
| rail | metal3 | bus above the NMOS pair |
| vcore | metal2 | divider track at the right-hand heads |

## Sign-off

`signoff run signoff/vref_core.toml -j 2`, run on the layout as committed with this page, ends SIGNOFF PASS. It
checks the GDS with the kit's KLayout deck and with Magic's full rules, matches Magic's flat extraction against the
schematic (60 devices and 6 ports), and runs benches/core.sp on the extracted core with the schematic bias and
start-up at every corner. The figures below are from that run (build/signoff/vref_core/report.json).

| Figure | Value |
|---|---|
| vref_core.area_um2 | 11716 um2 |
| vref_core.wiring_fF | 814 fF |
| core_tempco, tt | 10.78 ppm/C |
| core_tempco, slow_cold | 10.10 ppm/C |
| core_tempco, fast_hot | 19.35 ppm/C |

The core_tempco row (core.vcore_box_ppm) has a limit of 150 ppm/C, the core's design target in the trimmed-error
budget. Antenna and density rules are not run. The wiring capacitance is the extracted capacitance of each net
to all others.

| Net | Capacitance (fF) |
|---|---|
| vss | 541 |
| rail | 312 |
| vdd | 215 |
| g1 | 179 |
| nsum | 171 |
| ptop | 65 |
| pcascode | 41 |
| psum | 38 |
| pbias | 35 |
| divider inner nodes | 11 |
| nbias | 5 |
| each feed node | 2 |
| vcore | 2 |

Most of rail's capacitance is the deep n-well's area and ring to the substrate (204 fF to vss), and most of vdd's
is the n-well of the feeds and cascodes (161 fF to vss). Most of nsum's is the follower islands' junction with
the deep n-well (69 fF to rail) and the buses that join the pair, the sinks and the divider. The reference
diode's arm of the vdd well is 4.4 um wide. A first draft that carried the whole well up round the diode gave
vdd 360 fF in `signoff extract signoff/vref_core.toml vref_core`.

## Working on the layout

The unit lists near each array in layout/vref_core.tcl give, slot by slot, each unit's kind and the nets of its
source, drain and gate. The script draws the stubs and links from these lists, so a change of pattern is a change
of list. The feed and cascode lists are read column by column, so a feed node must stand in the same slot in
both. For a quick check while you work, `signoff extract signoff/vref_core.toml vref_core` runs the match in a
few seconds and writes build/extracted/vref_core.spice.

The planted fault tests/faults/layout_follower_source.patch moves one follower's source stub, and with it its
island, from the nsum bus to vss in the NMOS-pair list, and LVS must report the mismatch. It is a patch on those
lines, so remake it if you change them.

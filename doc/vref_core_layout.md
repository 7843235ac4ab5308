# Drawn core

The threshold-difference core (circuits/vref_core.spice) is drawn by layout/vref_core.tcl, a Magic script that
places the kit's generated devices and joins them with explicit boxes of metal. `make layout` runs the script in
batch and writes build/layout/vref_core.gds, which `signoff run signoff/vref_core.toml` checks against the
schematic. The GDS is never edited by hand. You change the script and run `make layout` again.

![The drawn core](vref_core_layout.png)

The picture is made by `make layout-png`, which runs scripts/layout_png.py on build/layout/vref_core.gds.

## Floorplan

The block is about 152 um wide and 68 um tall inside a p+ guard ring. Its width is set by the divider, whose
140 um res_high_po units are drawn straight. The devices sit in three bands.

| Band, bottom to top | Left | Right |
|---|---|---|
| Divider | twelve res_high_po units, one above the other at 1 um pitch | the divider's metal2 tracks to psum, nsum and vcore |
| Sinks and PMOS pair | 13 nfet_01v8 sinks | 8 PMOS-pair units in one n-well at ptop |
| NMOS pair and feeds | 21 p-well islands on one deep n-well | 8 feeds in one n-well at vdd |

Every transistor is turned by 90 degrees, so that its W runs along the row and its two diffusion contacts face
the routing channels above and below the row. The channels hold the buses.

| Layer | Use |
|---|---|
| metal1 | device pins, gate-to-contact links of diodes and dummies, tap strips, guard ring |
| metal2 | stubs from the device pins to the buses, divider tracks |
| metal3 | buses along the channels |
| metal4 | straps that join the buses of one net across bands |

## Common-centroid patterns

Each array is listed in slot order, left to right (the divider bottom to top). X is a dummy. In every array both
groups of a pair or mirror have their centroid on the same slot.

| Array | Pattern | Groups | Centroid |
|---|---|---|---|
| NMOS pair | `X F D F F F F D F D X F F F D F F F D F X` | F nfet_01v8_lvt follower (13), D nfet_01v8 diode (5) | slot 10 |
| Sinks | `X N N P N N P N N P N N X` | N nsum sink (8), P psum sink (3) | slot 6 |
| Feeds | `X P N P P N P X` | P ptop feed (4), N g1 feed (2) | slot 3.5 |
| PMOS pair | `X F P F F P F X` | F pfet_01v8 follower (4), P pfet_01v8_lvt diode (2) | slot 3.5 |
| Divider | `X R1 R2 R10 R3 R4 R5 R6 R9 R7 R8 X` | R9 and R10 below vcore (2), R1 to R8 above it (8) | row 5.5 |

Both NMOS-pair counts are odd, so their centroids can only meet if the centre slot holds neither. It holds a
dummy island like the two at the ends. The sink array is centred under that centre slot, so the g1 diode and
both sinks share one centroid in x. In y the two arrays are about 25 um apart, which the mirror does not cancel.

## Wells of the NMOS pair

Each NMOS-pair unit sits in its own p-well island, 3.2 um wide and 11.7 um tall, on one deep n-well. The islands
are separated by 0.9 um n-well strips and closed by an n-well ring that overlaps the deep n-well by 0.4 um
outside and 1.03 um inside. A p+ tap strip below each unit's source is joined to the source in li, so a follower
island is at nsum and a diode island at vss, as the bulk terminals of the schematic say. All 21 islands are
alike, so a follower and a diode see the same well edges at the same distances. Each island has its own tap, so
no island depends on its neighbour.

The ring carries an n+ tap all round and is tied to rail, never to vdd. Rail is the reference output, which the
buffer holds at 0.8 V. Tied to vdd, the deep n-well would couple the supply into nsum through its junction with
the follower islands (most of the 64 fF between nsum and rail in the extraction), and nsum reaches vcore through
the divider.

## Dummies

Every array ends in a dummy at each side. Each dummy has gate, source, drain and bulk on one net, so LVS drops
it.

| Array | Dummy | Net |
|---|---|---|
| NMOS pair | nfet_01v8_lvt in its own island, at both ends and in the centre | vss |
| Sinks | nfet_01v8, W = 4 um, L = 20 um | vss |
| Feeds | pfet_01v8_lvt, W = 2 um, L = 8 um | vdd |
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
| Feeds | an n+ strip above the sources, joined to them in li | a strip to the right, joined to the guard ring in metal1 |
| PMOS pair | an n+ strip above the sources, joined to them in li | a strip to the right, joined to the guard ring in metal1 |
| Divider | none | strips below and above, joined to both sides of the guard ring |

The sinks have a second strip above their drains because the far end of a 20 um unit is otherwise more than
15 um from a p+ tap, the latch-up limit in Magic's rules. Only vss taps the substrate.

## Ports

All ports are labelled on metal in the top cell vref_core.

| Port | Layer | Place |
|---|---|---|
| vdd | metal3 | bus above the feeds |
| vss | metal1 | bottom side of the guard ring |
| pbias | metal3 | outer bus above the feeds |
| nbias | metal3 | a separate piece between the g1 and pbias buses, with no connection inside the core |
| rail | metal3 | bus above the NMOS pair |
| vcore | metal2 | divider track at the right-hand heads |

## Sign-off

`signoff run signoff/vref_core.toml -j 2`, run on the layout as committed with this page, ends SIGNOFF PASS. It
checks the GDS with the kit's KLayout deck and with Magic's full rules, matches Magic's flat extraction against the
schematic (51 devices and 6 ports), and runs benches/core.sp on the extracted core with the schematic bias and
start-up at every corner. The figures below are from that run.

| Figure | Value |
|---|---|
| vref_core.area_um2 | 10357 um2 |
| vref_core.wiring_fF | 621 fF |
| core_tempco, tt | 7.02 ppm/C |
| core_tempco, slow_cold | 6.35 ppm/C |
| core_tempco, fast_hot | 11.79 ppm/C |

The core_tempco row (core.vcore_box_ppm) has a limit of 150 ppm/C, the core's design target in the trimmed-error
budget. Antenna and density rules are not run. The wiring capacitance is the extracted capacitance of each net
to all others.

| Net | Capacitance (fF) |
|---|---|
| vss | 412 |
| rail | 311 |
| nsum | 165 |
| g1 | 164 |
| ptop | 60 |
| vdd | 55 |
| psum | 38 |
| pbias | 24 |
| divider inner nodes | 11 |
| vcore | 2 |

Most of rail's capacitance is the deep n-well's area and ring to the substrate (208 fF to vss). Most of nsum's is
the follower islands' junction with the deep n-well (64 fF to rail) and the buses that join the pair, the sinks and
the divider.

## Working on the layout

The unit lists near each array in layout/vref_core.tcl give, slot by slot, each unit's kind and the nets of its
source, drain and gate. The script draws the stubs and links from these lists, so a change of pattern is a change
of list. For a quick check while you work, `signoff extract signoff/vref_core.toml vref_core` runs the match in a
few seconds and writes build/extracted/vref_core.spice.

The planted fault tests/faults/layout_follower_source.patch moves one follower's source stub, and with it its
island, from the nsum bus to vss in the NMOS-pair list, and LVS must report the mismatch. It is a patch on those
lines, so remake it if you change them.

# Threshold-difference core layout

snap internal
units internal
drc off
cellname create vref_core
load vref_core

# Drawing helpers, coordinates in um
proc fmt {v} { return [format %.3fum $v] }

proc rect {layer x1 y1 x2 y2} {
    box values [fmt $x1] [fmt $y1] [fmt $x2] [fmt $y2]
    paint $layer
}

proc unpaint {layer x1 y1 x2 y2} {
    box values [fmt $x1] [fmt $y1] [fmt $x2] [fmt $y2]
    erase $layer
}

proc square {x y half} {
    box values [fmt [expr {$x-$half}]] [fmt [expr {$y-$half}]] [fmt [expr {$x+$half}]] [fmt [expr {$y+$half}]]
}

proc via1 {x y} { square $x $y 0.13; sky130::via1_draw }
proc via2 {x y} { square $x $y 0.14; sky130::via2_draw }
proc via3 {x y} { square $x $y 0.16; sky130::via3_draw }
proc mcon {x y} { square $x $y 0.085; sky130::mcon_draw }

# metal2 stub from a device pad at y1 to a metal3 bus at y2
proc stub {x y1 y2} {
    via1 $x $y1
    rect m2 [expr {$x-0.15}] [expr {min($y1,$y2)}] [expr {$x+0.15}] [expr {max($y1,$y2)}]
    via2 $x $y2
}

# metal4 strap joining metal3 buses at the given heights
proc strap {x args} {
    set ys [lsort -real $args]
    rect m4 [expr {$x-0.2}] [lindex $ys 0] [expr {$x+0.2}] [lindex $ys end]
    foreach y $ys { via3 $x $y }
}

proc bus {y x1 x2} {
    rect m3 $x1 [expr {$y-0.25}] $x2 [expr {$y+0.25}]
}

# tap strip 0.17 wide along a centre line, with li and, if asked, mcon and metal1
proc tap {type x1 y1 x2 y2 {metal 1}} {
    set flat [expr {abs($x2-$x1) >= abs($y2-$y1)}]
    if {$flat} {
        box values [fmt $x1] [fmt [expr {$y1-0.085}]] [fmt $x2] [fmt [expr {$y1+0.085}]]
    } else {
        box values [fmt [expr {$x1-0.085}]] [fmt $y1] [fmt [expr {$x1+0.085}]] [fmt $y2]
    }
    if {$type eq "p"} {
        sky130::subconn_draw
    } else {
        paint nsc
        pushbox
        if {$flat} {box grow e 0.08um; box grow w 0.08um} else {box grow n 0.08um; box grow s 0.08um}
        paint li
        if {$flat} {box grow e 0.04um; box grow w 0.04um} else {box grow n 0.04um; box grow s 0.04um}
        paint nsd
        popbox
    }
    if {$metal} {
        if {$flat} {
            box values [fmt [expr {$x1+0.1}]] [fmt [expr {$y1-0.085}]] [fmt [expr {$x2-0.1}]] [fmt [expr {$y1+0.085}]]
            sky130::mcon_draw
            rect m1 $x1 [expr {$y1-0.15}] $x2 [expr {$y1+0.15}]
        } else {
            box values [fmt [expr {$x1-0.085}]] [fmt [expr {$y1+0.1}]] [fmt [expr {$x1+0.085}]] [fmt [expr {$y2-0.1}]]
            sky130::mcon_draw
            rect m1 [expr {$x1-0.15}] $y1 [expr {$x1+0.15}] $y2
        }
    }
}

# horizontal p-tap strip from x1 to x2, joined in li and metal1 to the guard ring sides given
proc ring_tap {y x1 x2 args} {
    tap p $x1 $y $x2 $y
    foreach ring $args {
        set end [expr {$ring < $x1 ? $x1+0.1 : $x2-0.1}]
        foreach layer {psd li} { rect $layer [expr {min($ring,$end)}] [expr {$y-0.085}] [expr {max($ring,$end)}] [expr {$y+0.085}] }
        rect m1 [expr {min($ring,$end)}] [expr {$y-0.15}] [expr {max($ring,$end)}] [expr {$y+0.15}]
    }
}

# Devices
proc place {cell x y {orient 0}} {
    box values 0 0 0 0
    set inst [getcell $cell $orient]
    select cell $inst
    lassign [box values] x1 y1 x2 y2
    set grid [magic::i2u 1]
    move to [expr {round($x/$grid - ($x2-$x1)/2.0)}] [expr {round($y/$grid - ($y2-$y1)/2.0)}]
    select clear
}

proc mos {type w l} {
    return [magic::gencell_makecell sky130::sky130_fd_pr__$type w $w l $l nf 1 guard 0]
}

# Pins of a unit turned by 90 degrees and centred on (x, y). The two diffusion contacts lie at
# +-sd in y, the gate strips at +-gx in x and reach +-gtip in y. Pads past a contact sit at +-pad.
proc pins {kind w l} {
    if {$kind eq "n"} {set gin 0.16; set gout 0.39} else {set gin 0.205; set gout 0.435}
    set w [expr {double($w)}]
    set l [expr {double($l)}]
    return [dict create w $w l $l gin $gin gout $gout \
        sd [expr {$l/2 + 0.145}] gx [expr {$w/2 + ($gin+$gout)/2}] \
        gtip [expr {$l/2 - 0.02}] pad [expr {$l/2 + 0.58}] tap [expr {$l/2 + 0.7}]]
}

# extend the right gate strip past the contact facing dir and put a via on it
proc gate_pad {p x y dir} {
    set gi [expr {[dict get $p w]/2 + [dict get $p gin]}]
    set go [expr {[dict get $p w]/2 + [dict get $p gout]}]
    set tip [expr {$y + $dir*([dict get $p gtip] - 0.08)}]
    set end [expr {$y + $dir*([dict get $p pad] + 0.13)}]
    rect m1 [expr {$x + $gi}] [expr {min($tip,$end)}] [expr {$x + $go}] [expr {max($tip,$end)}]
    set px [expr {$x + [dict get $p gx]}]
    via1 $px [expr {$y + $dir*[dict get $p pad]}]
    return $px
}

# join the gate strip at side (+1 right, -1 left) to the contact facing dir
proc gate_link {p x y side dir} {
    set go [expr {[dict get $p w]/2 + [dict get $p gout]}]
    set inner [expr {[dict get $p w]/2 - 0.4}]
    set y1 [expr {$y + $dir*([dict get $p sd] + 0.115)}]
    set y2 [expr {$y + $dir*([dict get $p gtip] - 0.08)}]
    rect m1 [expr {$x + $side*$inner}] [expr {min($y1,$y2)}] [expr {$x + $side*$go}] [expr {max($y1,$y2)}]
}

# li from the contact facing dir out to the tap strip
proc tap_link {p x y dir} {
    set y1 [expr {$y + $dir*([dict get $p sd] - 0.085)}]
    set y2 [expr {$y + $dir*[dict get $p tap]}]
    rect li [expr {$x-0.3}] [expr {min($y1,$y2)}] [expr {$x+0.3}] [expr {max($y1,$y2)}]
}

# A row of units, each given as {kind source drain gate}. The sources face sdir and the gate
# pads gdir. Stubs go to the bus heights in levels, and a net with no level is left to the
# caller. A source on the bulk net is tied to the tap beside it, and with bulk "island" each unit
# sits in a p-well island of its own, tied to its source. A unit with gate = drain is a diode,
# and one with all three alike is a dummy. A kind listed in widths has pins of its own width.
proc row {units cells p x0 pitch y sdir gdir levels bulk {widths {}}} {
    set x $x0
    set row_p $p
    foreach {kind source drain gate} $units {
        set p $row_p
        if {[dict exists $widths $kind]} {
            set p [dict replace $p w [dict get $widths $kind]]
            dict set p gx [expr {[dict get $p w]/2 + ([dict get $p gin]+[dict get $p gout])/2}]
        }
        place [dict get $cells $kind] $x $y 90
        set ys [expr {$y + $sdir*[dict get $p sd]}]
        set yd [expr {$y - $sdir*[dict get $p sd]}]

        # tie the source to the tap beside it
        if {$bulk eq "island" || $source eq $bulk} {
            tap_link $p $x $y $sdir
        }
        if {$bulk eq "island"} {
            set yt [expr {$y + $sdir*[dict get $p tap]}]
            tap p [expr {$x-0.9}] $yt [expr {$x+0.9}] $yt 0
        }
        if {[dict exists $levels $source]} { stub $x $ys [dict get $levels $source] }

        if {$source eq $drain && $drain eq $gate} {
            gate_link $p $x $y 1 [expr {-$sdir}]
            gate_link $p $x $y -1 $sdir
        } elseif {$drain eq $gate} {
            gate_link $p $x $y 1 [expr {-$sdir}]
            stub $x $yd [dict get $levels $drain]
        } else {
            if {[dict exists $levels $drain]} { stub $x $yd [dict get $levels $drain] }
            set gx [gate_pad $p $x $y $gdir]
            stub $gx [expr {$y + $gdir*[dict get $p pad]}] [dict get $levels $gate]
        }
        set x [expr {$x + $pitch}]
    }
}

# Floorplan
set ring_x1 0.5
set ring_y1 0.5
set ring_x2 172.5
set ring_y2 68.0

# heights of the metal3 buses: under the divider's top tap, under the cascodes (the PMOS pair's
# ptop bus among them), over the cascode reference sink, over the sinks, under and over the
# NMOS pair (t1 the nearer to the devices), and over the feeds
set y_vss_r       17.5
set y_nsum_r      18.5
set y_psum_r      19.5
set y_ptop_p      29.0
set y_g1_c        30.0
set y_pcascode_c  31.0
set y_pcascode_r  41.0
set y_nbias       42.0
set y_psum_s      44.0
set y_nsum_s      45.0
set y_g1_s        46.0
set y_under_t2    47.0
set y_under_t1    48.0
set y_pcascode_f  51.0
set y_vdd_f       52.0
set y_pbias_f     53.0
set y_over_t1     65.0
set y_over_t2     66.0

# NMOS pair on deep n-well
# One unit to a p-well island, all islands alike, so that both members see the same well
# edges. F is the nfet_01v8_lvt follower (island at nsum), D the nfet_01v8 diode (island at vss)
# and X a dummy (all terminals and island at vss). The diodes sit every fourth slot about the
# centre one, so both groups are symmetric about slot 10.
set pair_units {
    X vss  vss  vss
    F nsum rail g1
    D vss  g1   g1
    F nsum rail g1
    F nsum rail g1
    F nsum rail g1
    D vss  g1   g1
    F nsum rail g1
    F nsum rail g1
    F nsum rail g1
    D vss  g1   g1
    F nsum rail g1
    F nsum rail g1
    F nsum rail g1
    D vss  g1   g1
    F nsum rail g1
    F nsum rail g1
    F nsum rail g1
    D vss  g1   g1
    F nsum rail g1
    X vss  vss  vss
}
puts "vref_core: NMOS pair, [expr {[llength $pair_units]/4}] islands on deep n-well"
set pair_x0 5.1
set pair_pitch 4.1
set pair_y 56.5
set island_half 1.6
set island_bottom [expr {$pair_y - 6.0}]
set island_top [expr {$pair_y + 5.7}]
set pair_count [expr {[llength $pair_units]/4}]
set pair_xn [expr {$pair_x0 + ($pair_count-1)*$pair_pitch}]
set dnw_x1 [expr {$pair_x0 - $island_half - 1.03}]
set dnw_x2 [expr {$pair_xn + $island_half + 1.03}]
set dnw_y1 [expr {$island_bottom - 1.03}]
set dnw_y2 [expr {$island_top + 1.03}]

# draw the deep n-well, its n-well ring and the strips between islands
rect dnwell $dnw_x1 $dnw_y1 $dnw_x2 $dnw_y2
rect nwell [expr {$dnw_x1-0.4}] [expr {$dnw_y1-0.4}] [expr {$dnw_x2+0.4}] [expr {$dnw_y2+0.4}]
for {set i 0} {$i < $pair_count} {incr i} {
    set x [expr {$pair_x0 + $i*$pair_pitch}]
    unpaint nwell [expr {$x-$island_half}] $island_bottom [expr {$x+$island_half}] $island_top
}

# tap the ring all round, and take it to rail at its top left corner
box values [fmt [expr {$dnw_x1+0.315}]] [fmt [expr {$dnw_y1+0.315}]] [fmt [expr {$dnw_x2-0.315}]] [fmt [expr {$dnw_y2-0.315}]]
sky130::guard_ring_draw nsc nsd
mcon [expr {$dnw_x1+0.315}] [expr {$dnw_y2-0.315}]
stub [expr {$dnw_x1+0.315}] [expr {$dnw_y2-0.315}] $y_over_t1

# substrate tap under the ring
ring_tap [expr {$dnw_y1-0.9}] [expr {$ring_x1+0.6}] [expr {$dnw_x2+0.4}] $ring_x1

set cell [mos nfet_01v8_lvt 2 10]
set cells [dict create D [mos nfet_01v8 2 10] F $cell X $cell]
set levels [dict create vss $y_under_t1 nsum $y_under_t2 rail $y_over_t1 g1 $y_over_t2]
row $pair_units $cells [pins n 2 10] $pair_x0 $pair_pitch $pair_y -1 1 $levels island
bus $y_over_t1 $dnw_x1 [expr {$pair_xn+0.5}]
bus $y_over_t2 [expr {$pair_x0-0.5}] [expr {$pair_xn+1.7}]
bus $y_under_t1 $ring_x1 [expr {$pair_xn+0.5}]
bus $y_under_t2 [expr {$pair_x0-0.5}] [expr {$pair_xn+0.5}]

# Feeds and their cascodes, pfet_01v8_lvt in one n-well at vdd
# Each feed sits straight above its cascode, so both rows keep one pattern and every feed
# node is a short metal1 link. P feeds ptop and N feeds g1, centroids of both at slot 3.5.
# The cascode pitch sets the feed pitch.
set feed_units {
    X vdd vdd     vdd
    P vdd feed_pa pbias
    N vdd feed_na pbias
    P vdd feed_pb pbias
    P vdd feed_pc pbias
    N vdd feed_nb pbias
    P vdd feed_pd pbias
    X vdd vdd     vdd
}
set cascode_units {
    X vdd     vdd  vdd
    P feed_pa ptop pcascode
    N feed_na g1   pcascode
    P feed_pb ptop pcascode
    P feed_pc ptop pcascode
    N feed_nb g1   pcascode
    P feed_pd ptop pcascode
    X vdd     vdd  vdd
}
puts "vref_core: feeds and cascodes, [expr {[llength $feed_units]/4}] columns"
set column_count [expr {[llength $feed_units]/4}]
set column_x0 99.5
set column_pitch 9.4
set column_xn [expr {$column_x0 + ($column_count-1)*$column_pitch}]
set cascode_y 34.5
set feed_y 42.5
set pc [pins p 8 4]
set pf [pins p 2 8]

# draw one n-well for both rows, and a narrow arm of it up round the cascode reference diode
# The diode shares the feeds' tap, and its drain stub falls between the stubs of the first
# two columns and runs down over its own gate to the pcascode bus. The arm keeps the well,
# and with it vdd's capacitance, small.
set pr [pins p 1 16]
set ref_x 104.2
set ref_y [expr {$feed_y + [dict get $pf tap] + [dict get $pr tap]}]
set ref_top [expr {$ref_y + [dict get $pr tap] + 0.6}]
set well_x1 [expr {$column_x0-4.8}]
set well_x2 [expr {$column_xn+4.8}]
set well_top [expr {$feed_y + [dict get $pf tap] + 1.2}]
rect nwell $well_x1 [expr {$cascode_y-2.6}] $well_x2 $well_top
rect nwell [expr {$ref_x-2.2}] $well_top [expr {$ref_x+2.2}] $ref_top

# place the cascodes, sources up to the feeds and gate pads down
set cell [mos pfet_01v8_lvt 8 4]
set cells [dict create X $cell P $cell N $cell]
set levels [dict create ptop $y_ptop_p g1 $y_g1_c pcascode $y_pcascode_c]
row $cascode_units $cells $pc $column_x0 $column_pitch $cascode_y 1 -1 $levels vdd
set yt [expr {$cascode_y+[dict get $pc tap]}]
tap n [expr {$column_x0-4.0}] $yt [expr {$column_xn+4.0}] $yt 0

# place the feeds above them, sources and gate pads up
set cell [mos pfet_01v8_lvt 2 8]
set cells [dict create X $cell P $cell N $cell]
set levels [dict create vdd $y_vdd_f pbias $y_pbias_f]
row $feed_units $cells $pf $column_x0 $column_pitch $feed_y 1 1 $levels vdd
set yt [expr {$feed_y+[dict get $pf tap]}]
tap n [expr {$column_x0-4.0}] $yt [expr {$column_xn+4.0}] $yt 0

# join each feed's drain to its cascode's source across the cascode tap
# The dummy columns tie that tap to vdd through the feed dummies. Each feed node is labelled
# with its schematic name, because the four ptop feeds are alike and LVS alone cannot name them
# for the trim bench's headroom probes.
set x $column_x0
foreach {kind source drain gate} $feed_units {
    set y1 [expr {$cascode_y+[dict get $pc sd]}]
    set y2 [expr {$feed_y-[dict get $pf sd]}]
    rect m1 [expr {$x-0.15}] $y1 [expr {$x+0.15}] $y2
    if {$drain ne "vdd"} {
        box values [fmt [expr {$x-0.15}]] [fmt $y1] [fmt [expr {$x+0.15}]] [fmt $y2]
        label $drain c m1
    }
    set x [expr {$x + $column_pitch}]
}
bus $y_ptop_p [expr {$column_x0-0.5}] [expr {$column_xn+0.5}]
bus $y_g1_c [expr {$column_x0-0.5}] [expr {$column_xn+0.5}]
bus $y_pcascode_c [expr {$column_x0-0.5}] [expr {$column_xn-4.0}]
bus $y_vdd_f [expr {$column_x0-0.5}] [expr {$column_xn+0.5}]
bus $y_pbias_f [expr {$column_x0-0.5}] [expr {$column_xn+0.5}]

# place the cascode reference diode, pfet_01v8_lvt
set cells [dict create R [mos pfet_01v8_lvt 1 16]]
row {R vdd pcascode pcascode} $cells $pr $ref_x 0 $ref_y -1 1 [dict create pcascode $y_pcascode_f] vdd

# tap the well above the diode's drain too, since its far end lies 16 um from the feeds' tap
set yt [expr {$ref_y + [dict get $pr tap]}]
tap n [expr {$ref_x-1.5}] $yt [expr {$ref_x+1.5}] $yt 0

# substrate tap beside the n-well, out to the guard ring
set x [expr {$well_x2+0.8}]
tap p $x [expr {$cascode_y-2.0}] $x [expr {$well_top-0.6}]
rect m1 $x [expr {$feed_y-0.15}] $ring_x2 [expr {$feed_y+0.15}]

# Sinks, nfet_01v8 mirrored from the diode
# N sinks nsum and P sinks psum, centroids of both at slot 6. The array is centred under the
# NMOS pair's centre slot, so that the diode and both sinks share one centroid in x.
set sink_units {
    X vss vss  vss
    N vss nsum g1
    N vss nsum g1
    P vss psum g1
    N vss nsum g1
    N vss nsum g1
    P vss psum g1
    N vss nsum g1
    N vss nsum g1
    P vss psum g1
    N vss nsum g1
    N vss nsum g1
    X vss vss  vss
}
puts "vref_core: sinks, [expr {[llength $sink_units]/4}] units"
set sink_pitch 5.2
set sink_x0 [expr {$pair_x0 + 10*$pair_pitch - 6*$sink_pitch}]
set sink_y 31.9
set sink_xn [expr {$sink_x0 + 12*$sink_pitch}]
set p [pins n 4 20]
set cell [mos nfet_01v8 4 20]
set cells [dict create X $cell N $cell P $cell]
set levels [dict create nsum $y_nsum_s psum $y_psum_s g1 $y_g1_s]
row $sink_units $cells $p $sink_x0 $sink_pitch $sink_y -1 1 $levels vss

# tap strips below the sources and above the drains, the second within latch-up reach of
# the far ends, both long enough for the cascode reference sink
set sink_tap_x2 [expr {$sink_xn+10.7}]
set yt [expr {$sink_y-[dict get $p tap]}]
ring_tap $yt [expr {$ring_x1+0.6}] $sink_tap_x2 $ring_x1
ring_tap [expr {$sink_y+[dict get $p pad]+0.72}] [expr {$ring_x1+0.6}] $sink_tap_x2 $ring_x1
set strap_nsum [expr {$sink_xn+4.7}]
set strap_psum [expr {$sink_xn+6.7}]
set strap_g1 [expr {$sink_xn+12.7}]
set strap_pcascode [expr {$sink_xn+14.7}]
bus $y_psum_s [expr {$sink_x0-0.5}] [expr {$strap_psum+0.5}]
bus $y_nsum_s [expr {$sink_x0-0.5}] [expr {$strap_nsum+0.5}]
bus $y_g1_s [expr {$sink_x0-0.5}] [expr {$strap_g1+0.5}]

# Cascode reference sink, nfet_01v8 on the sinks' source tap
set p [pins n 1 8]
set ref_sink_x [expr {$sink_xn+8.7}]
set ref_sink_y [expr {$yt+[dict get $p tap]}]
set cells [dict create S [mos nfet_01v8 1 8]]
set levels [dict create pcascode $y_pcascode_r nbias $y_nbias]
row {S vss pcascode nbias} $cells $p $ref_sink_x 0 $ref_sink_y -1 1 $levels vss
bus $y_pcascode_r [expr {$ref_sink_x-0.5}] [expr {$strap_pcascode+0.5}]
rect m3 [expr {$ref_sink_x+0.3}] [expr {$y_nbias-0.25}] [expr {$ref_sink_x+2.5}] [expr {$y_nbias+0.25}]

# PMOS pair, one n-well at ptop
# F is the pfet_01v8 follower, P the pfet_01v8_lvt diode. Centroids of both at slot 3.5,
# under the cascode columns' centre. The dummies short to ptop, the well they share with the pair.
set ppair_units {
    X ptop ptop ptop
    F ptop vss  nsum
    P ptop psum psum
    F ptop vss  nsum
    F ptop vss  nsum
    P ptop psum psum
    F ptop vss  nsum
    X ptop ptop ptop
}
puts "vref_core: PMOS pair, [expr {[llength $ppair_units]/4}] units"
set ppair_pitch 5.4
set ppair_x0 [expr {($column_x0+$column_xn)/2 - 3.5*$ppair_pitch}]
set ppair_y 24.5
set ppair_xn [expr {$ppair_x0 + 7*$ppair_pitch}]
set p [pins p 4 5]
rect nwell [expr {$ppair_x0-2.8}] [expr {$ppair_y-3.1}] [expr {$ppair_xn+2.8}] [expr {$ppair_y+[dict get $p tap]+0.4}]
set cells [dict create X [mos pfet_01v8 4 5] F [mos pfet_01v8 3.6 5] P [mos pfet_01v8_lvt 4 5]]
set levels [dict create ptop $y_ptop_p vss $y_vss_r nsum $y_nsum_r psum $y_psum_r]
row $ppair_units $cells $p $ppair_x0 $ppair_pitch $ppair_y 1 -1 $levels ptop [dict create F 3.6]
set yt [expr {$ppair_y+[dict get $p tap]}]
tap n [expr {$ppair_x0-2.0}] $yt [expr {$ppair_xn+2.0}] $yt 0
bus $y_ptop_p [expr {$ppair_x0-0.5}] [expr {$ppair_xn+0.5}]

# substrate tap beside the PMOS pair, out to the guard ring
set x [expr {$ppair_xn+3.6}]
tap p $x [expr {$ppair_y-2.5}] $x [expr {$ppair_y+2.5}]
rect m1 $x [expr {$ppair_y-0.15}] $ring_x2 [expr {$ppair_y+0.15}]

# b divider, ten res_high_po units and two dummies
# Rows 3 and 8 (the two units below vcore) sit symmetric about the centre, the other eight
# around them, so both parts of the ratio share one centroid. Each unit is {left right}.
set res_units {
    vss   vss
    div1  psum
    div1  div2
    div9  nsum
    div3  div2
    div3  div4
    div5  div4
    div5  div6
    div9  vcore
    div7  div6
    div7  vcore
    vss   vss
}
puts "vref_core: divider, [expr {[llength $res_units]/2}] resistors"
set res_x 76.0
set res_y0 3.5
set res_pitch 1.0
set res_end 72.05
set res_cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 w 0.35 l 140 guard 0]

# metal2 track of each node, as its distance out from the heads
set tracks [dict create div1 0.6 div2 0.6 div3 0.6 div4 0.6 div5 0.6 div6 0.6 div7 0.6 \
    div9 1.4 vcore 1.4 nsum 2.2 psum 3.0]
set heads [dict create]
set r 0
foreach {left right} $res_units {
    set y [expr {$res_y0 + $r*$res_pitch}]
    place $res_cell $res_x $y 90
    foreach net [list $left $right] side {-1 1} {
        set head [expr {$res_x + $side*$res_end}]
        if {$net eq "vss"} {
            # tie the dummy's heads to the tap strip next to it
            set yt [expr {$r == 0 ? $res_y0-1.5 : $y+1.5}]
            rect m1 [expr {$head - $side*2.0}] [expr {min($y,$yt)}] [expr {$head - $side*0.1}] [expr {max($y,$yt)}]
            continue
        }
        set tx [expr {$head + $side*[dict get $tracks $net]}]
        rect m1 [expr {min($head,$tx) - 0.1}] [expr {$y-0.125}] [expr {max($head,$tx) + 0.1}] [expr {$y+0.125}]
        via1 $tx $y
        dict lappend heads $net $tx $y
    }
    incr r
}
set res_yn [expr {$res_y0 + ($r-1)*$res_pitch}]

# join the heads of each node along its track
dict for {net points} $heads {
    set ys {}
    foreach {tx y} $points { lappend ys $y }
    set ys [lsort -real $ys]
    rect m2 [expr {$tx-0.15}] [expr {[lindex $ys 0]-0.18}] [expr {$tx+0.15}] [expr {[lindex $ys end]+0.18}]
}

# take psum and nsum up to their buses
foreach {net y} [list psum $y_psum_r nsum $y_nsum_r] {
    lassign [dict get $heads $net] tx yh
    rect m2 [expr {$tx-0.15}] $yh [expr {$tx+0.15}] $y
    via2 $tx $y
}

# substrate taps below and above the divider
foreach y [list [expr {$res_y0-1.5}] [expr {$res_yn+1.5}]] {
    ring_tap $y [expr {$ring_x1+0.6}] [expr {$ring_x2-0.6}] $ring_x1 $ring_x2
}

# Buses between the divider and the PMOS pair, and the straps that join buses across rows
bus $y_vss_r [expr {$ppair_x0-0.5}] $ring_x2
bus $y_nsum_r [expr {$strap_nsum-0.5}] [expr {$res_x+$res_end+2.5}]
bus $y_psum_r [expr {$strap_psum-0.5}] [expr {$res_x+$res_end+3.3}]
strap $strap_nsum $y_under_t2 $y_nsum_s $y_nsum_r
strap $strap_psum $y_psum_s $y_psum_r
strap [expr {$pair_x0 + 9.5*$pair_pitch}] $y_g1_s $y_over_t2

# take g1 and pcascode across to the cascodes and the reference diode
bus $y_g1_c [expr {$strap_g1-0.5}] $column_x0
bus $y_pcascode_c [expr {$strap_pcascode-0.5}] $column_x0
bus $y_pcascode_f [expr {$strap_pcascode-0.5}] [expr {$ref_x+0.5}]
strap $strap_g1 $y_g1_c $y_g1_s
strap $strap_pcascode $y_pcascode_c $y_pcascode_r $y_pcascode_f

# take the vss buses down to the guard ring
foreach {x y} [list $ring_x1 $y_under_t1 $ring_x2 $y_vss_r] {
    via1 $x $y
    via2 $x $y
}

# Guard ring
# The side strips stop short of the corners, whose contacts would otherwise overlap.
tap p $ring_x1 $ring_y1 $ring_x2 $ring_y1
tap p $ring_x1 $ring_y2 $ring_x2 $ring_y2
foreach x [list $ring_x1 $ring_x2] {
    tap p $x [expr {$ring_y1+0.5}] $x [expr {$ring_y2-0.5}]
    foreach {y1 y2} [list $ring_y1 [expr {$ring_y1+0.5}] [expr {$ring_y2-0.5}] $ring_y2] {
        rect psd [expr {$x-0.085}] $y1 [expr {$x+0.085}] $y2
        rect li [expr {$x-0.085}] $y1 [expr {$x+0.085}] $y2
        rect m1 [expr {$x-0.15}] $y1 [expr {$x+0.15}] $y2
    }
}

# Ports
proc pin {name layer x1 y1 x2 y2} {
    box values [fmt $x1] [fmt $y1] [fmt $x2] [fmt $y2]
    label $name c $layer
    port make
}
pin rail m3 20.0 [expr {$y_over_t1-0.25}] 21.0 [expr {$y_over_t1+0.25}]
pin vdd m3 130.0 [expr {$y_vdd_f-0.25}] 131.0 [expr {$y_vdd_f+0.25}]
pin pbias m3 130.0 [expr {$y_pbias_f-0.25}] 131.0 [expr {$y_pbias_f+0.25}]
pin nbias m3 [expr {$ref_sink_x+1.5}] [expr {$y_nbias-0.25}] [expr {$ref_sink_x+2.5}] [expr {$y_nbias+0.25}]
pin vss m1 40.0 [expr {$ring_y1-0.15}] 41.0 [expr {$ring_y1+0.15}]
lassign [dict get $heads vcore] tx y1 tx y2
set y [expr {($y1+$y2)/2}]
pin vcore m2 [expr {$tx-0.15}] [expr {$y-0.3}] [expr {$tx+0.15}] [expr {$y+0.3}]

# Write the GDS
select top cell
file mkdir build/layout
puts "vref_core: writing build/layout/vref_core.gds"
gds write build/layout/vref_core.gds
quit -noprompt

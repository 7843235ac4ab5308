# Trim ladder netlist generator
#
# Usage: tclsh scripts/gen_trim.tcl G0 WIDTH > circuits/vref_trim.spice
# trim0 switches next to the taps and trim5 next to fb, and code 0 selects the highest tap.

# Arguments
if {$argc != 2} {
    puts stderr "usage: tclsh scripts/gen_trim.tcl G0 WIDTH"
    exit 1
}
lassign $argv gain width
if {![string is double -strict $gain] || $gain <= 1.2} {
    puts stderr "gen_trim: G0 must be a number above 1.2, got '$gain'"
    exit 1
}

# Check the width against the kit's res_high_po widths
# The scalable model takes any width, but the kit draws and extracts only these.
set kit_widths {0.35 0.69 1.41 2.85 5.73}
if {![string is double -strict $width] || [lsearch -exact -real $kit_widths $width] < 0} {
    puts stderr "gen_trim: WIDTH must be one of the kit's res_high_po widths ($kit_widths um), got '$width'"
    exit 1
}

# Ladder targets
set step 0.0047
set centre 32
set taps 64
set ladder_target 0.5e6
set grid 0.005

# Fixed section legs
# Each leg keeps the squares of a 50 um leg at 5.73 um, so the leg count barely moves with
# the width while the poly area falls with its square.
set leg_squares [expr {50.0 / 5.73}]
set fixed_length [expr {$leg_squares * $width}]

# Tree and inverter devices
set pass_model sky130_fd_pr__nfet_01v8
set pass_width 1.5
set pass_length 0.15
set inverter_width 0.42
set inverter_length 4.0

# Kit model of res_high_po at tt, 27 C
# The head (both contacts) has no temperature coefficient, the body has, so
# both are kept apart here exactly as the kit writes them.
set head_sheet 345.8312
set body_sheet 325.0
set body_tc1 0.514e-3
set body_tc2 0.122e-5
set body_tnom 30.0
set temperature 27.0

proc effective_width {w} {
    return [expr {$w - 0.001 - 0.0672 * max(0.69 - $w, 0.0)}]
}

proc body_sheet_at_temperature {} {
    global body_sheet body_tc1 body_tc2 body_tnom temperature
    set dt [expr {$temperature - $body_tnom}]
    return [expr {$body_sheet * (1.0 + $body_tc1 * $dt + $body_tc2 * $dt * $dt)}]
}

proc head_resistance {w} {
    global head_sheet
    return [expr {$head_sheet / ([effective_width $w] + 0.1558)}]
}

proc segment_resistance {w l} {
    set weff [effective_width $w]
    return [expr {[head_resistance $w] + [body_sheet_at_temperature] * ($l + 0.247) / $weff}]
}

proc segment_length {w r} {
    global grid
    set weff [effective_width $w]
    set head [head_resistance $w]
    set l [expr {($r - $head) * $weff / [body_sheet_at_temperature] - 0.247}]
    return [expr {round($l / $grid) * $grid}]
}

proc ratio {code} {
    global step centre gain
    return [expr {(1.0 - $step * ($code - $centre)) / $gain}]
}

# Unit segment
# The unit is sized first and snapped to the grid; the fixed sections are then
# solved against the actual unit so that every ratio stays exact.
set last [expr {$taps - 1}]
set unit_target [expr {$step / $gain * $ladder_target}]
set unit_length [segment_length $width $unit_target]
if {$unit_length < 1.0} {
    puts stderr [format "gen_trim: unit too short at %g um (l %.3f), its contact heads take most of the step" \
        $width $unit_length]
    exit 1
}
set unit [segment_resistance $width $unit_length]
set ladder [expr {$unit * $gain / $step}]

# Fixed sections
set bottom_target [expr {[ratio $last] * $ladder}]
set top_target [expr {(1.0 - [ratio 0]) * $ladder}]
set fixed_nominal [segment_resistance $width $fixed_length]
set bottom_count [expr {max(1, round($bottom_target / $fixed_nominal))}]
set top_count [expr {max(1, round($top_target / $fixed_nominal))}]
set bottom_length [segment_length $width [expr {$bottom_target / $bottom_count}]]
set top_length [segment_length $width [expr {$top_target / $top_count}]]
if {$bottom_length < 1.0 || $top_length < 1.0} {
    puts stderr "gen_trim: fixed section too short for G0 = $gain"
    exit 1
}
set bottom [expr {$bottom_count * [segment_resistance $width $bottom_length]}]
set top [expr {$top_count * [segment_resistance $width $top_length]}]
set total [expr {$bottom + ($taps - 1) * $unit + $top}]

# Check the ladder against its target
# R_total sets the ladder's share of the output noise, so a width or gain that moves it by more
# than 1 % stops the build.
if {abs($total / $ladder_target - 1.0) > 0.01} {
    puts stderr [format "gen_trim: ladder %.1f kOhm is more than 1 %% from %.0f kOhm" \
        [expr {$total / 1e3}] [expr {$ladder_target / 1e3}]]
    exit 1
}

# Predicted ratios
set worst 0.0
for {set code 0} {$code < $taps} {incr code} {
    set below [expr {$bottom + ($last - $code) * $unit}]
    set error [expr {($below / $total - [ratio $code]) * $gain}]
    if {abs($error) > abs($worst)} {
        set worst $error
    }
}
puts stderr [format "gen_trim: G0 %g, ladder %.1f kOhm, %.2f uA at 0.8 V" \
    $gain [expr {$total / 1e3}] [expr {0.8 / $total * 1e6}]]
puts stderr [format "gen_trim: unit %.2f Ohm (l %.3f), bottom %d x l %.3f, top %d x l %.3f" \
    $unit $unit_length $bottom_count $bottom_length $top_count $top_length]
puts stderr [format "gen_trim: worst predicted ratio error %.4f %% of r0" [expr {$worst * 100}]]
set poly_area [expr {$width * (($taps - 1) * $unit_length + $bottom_count * $bottom_length + $top_count * $top_length)}]
puts stderr [format "gen_trim: %d segments at %g um, %.0f um2 of poly" \
    [expr {$taps - 1 + $bottom_count + $top_count}] $width $poly_area]

# Netlist helpers
proc resistor {name plus minus l} {
    global width
    puts [format "X%s %s %s vss sky130_fd_pr__res_high_po w=%g l=%.3f" \
        $name $plus $minus $width $l]
}

proc mosfet {name drain gate source bulk model w l} {
    set area [format %.4g [expr {0.29 * $w}]]
    set perimeter [format %.4g [expr {2.0 * ($w + 0.29)}]]
    puts "X$name $drain $gate $source $bulk $model L=$l W=$w nf=1\
ad=$area as=$area pd=$perimeter ps=$perimeter"
}

# Header
puts "* vref_trim for G0 = $gain and $width um segments, generated by scripts/gen_trim.tcl $gain $width, do not edit by hand"
puts ".subckt vref_trim vdd vss out fb trim0 trim1 trim2 trim3 trim4 trim5"
puts ""

# Top section
puts "* top section, out to tap0"
puts "* Same $width um width as the units so that width bias and heads track; legs near [format %.3g $fixed_length] um keep the count low."
for {set i 1} {$i <= $top_count} {incr i} {
    set plus [expr {$i == 1 ? "out" : "top[expr {$i - 1}]"}]
    set minus [expr {$i == $top_count ? "tap0" : "top$i"}]
    resistor top$i $plus $minus $top_length
}
puts ""

# Trim units
puts "* trim units, tap0 to tap$last"
puts [format "* One %.1f Ohm step each, %.1f Ohm of it in the contact heads, which have no temperature coefficient." \
    $unit [head_resistance $width]]
for {set i 1} {$i <= $last} {incr i} {
    resistor unit$i tap[expr {$i - 1}] tap$i $unit_length
}
puts ""

# Bottom section
puts "* bottom section, tap$last to vss"
puts "* Same width and legs near [format %.3g $fixed_length] um as the top section, so both fixed sections track."
for {set i 1} {$i <= $bottom_count} {incr i} {
    set plus [expr {$i == 1 ? "tap$last" : "bottom[expr {$i - 1}]"}]
    set minus [expr {$i == $bottom_count ? "vss" : "bottom$i"}]
    resistor bottom$i $plus $minus $bottom_length
}
puts ""

# Tap select tree
puts "* tap select tree"
puts "* W=$pass_width keeps six switches in series under 5 kOhm at ss, -40 C, 1.62 V; minimum L and one finger keep tap capacitance low."
for {set level 1} {$level <= 6} {incr level} {
    set bit [expr {$level - 1}]
    set children [expr {$taps >> $bit}]
    for {set j 0} {$j < $children} {incr j} {
        set child [expr {$level == 1 ? "tap$j" : "branch[expr {$level - 1}]_$j"}]
        set parent [expr {$level == 6 ? "fb" : "branch${level}_[expr {$j >> 1}]"}]
        set gate [expr {$j & 1 ? "trim$bit" : "trim${bit}_inverted"}]
        mosfet pass${level}_$j $child $gate $parent vss $pass_model $pass_width $pass_length
    }
}
puts ""

# Pin inverters
puts "* pin inverters"
puts "* Minimum width with L=[format %g $inverter_length] keeps leakage low and the shoot-through of a slow pin edge under a microamp."
for {set bit 0} {$bit < 6} {incr bit} {
    mosfet pullup$bit trim${bit}_inverted trim$bit vdd vdd sky130_fd_pr__pfet_01v8 \
        $inverter_width $inverter_length
    mosfet pulldown$bit trim${bit}_inverted trim$bit vss vss sky130_fd_pr__nfet_01v8 \
        $inverter_width $inverter_length
}
puts ""

# Wire loads
puts "* wire loads"
puts "Cwire_out out vss 5f"
puts "Cwire_fb fb vss 3f"
puts ".ends vref_trim"

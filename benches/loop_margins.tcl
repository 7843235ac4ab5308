#!/usr/bin/env tclsh
# Loop margins over every crossing

proc fail {message} {
    puts stderr "loop_margins: $message"
    exit 1
}

# a file's lines, trimmed, without the empty ones
proc read_lines {path} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set handle [open $path]
    set lines [split [read $handle] "\n"]
    close $handle
    set kept {}
    foreach line $lines {
        set line [string trim $line]
        if {$line ne ""} {
            lappend kept $line
        }
    }
    return $kept
}

# read the case list that the stability bench wrote
set folder [expr {$argc > 0 ? [lindex $argv 0] : $::env(SIGNOFF_DIR)}]
set index [file join $folder loop_cases.txt]
set cases {}
foreach line [read_lines $index] {
    if {![regexp {^(\S+)\s+([01])$} $line -> name live]} {
        fail "unreadable case line: $line"
    }
    lappend cases $name $live
}
if {[llength $cases] == 0} {
    fail "no cases in $index"
}

# magnitude in dB and continuous phase in degrees from one case's loop gain
set number {[-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?}
proc read_case {path} {
    global number
    set points {}
    set previous_frequency 0.0
    set previous_phase ""
    foreach line [read_lines $path] {
        if {![regexp "^($number)\\s+($number)\\s+($number)\$" $line -> frequency real imaginary]} {
            fail "unreadable line in $path: $line"
        }
        if {$frequency <= $previous_frequency} {
            fail "frequencies do not rise in $path at $frequency Hz"
        }
        set size [expr {hypot($real, $imaginary)}]
        if {$size == 0.0} {
            fail "zero loop gain in $path at $frequency Hz"
        }
        set magnitude [expr {20.0 * log10($size)}]
        set phase [expr {atan2($imaginary, $real) * 180.0 / acos(-1.0)}]

        # unwrap against the previous point
        if {$previous_phase ne ""} {
            while {$phase - $previous_phase > 180.0} {
                set phase [expr {$phase - 360.0}]
            }
            while {$phase - $previous_phase < -180.0} {
                set phase [expr {$phase + 360.0}]
            }
        }
        lappend points [list $frequency $magnitude $phase]
        set previous_frequency $frequency
        set previous_phase $phase
    }
    if {[llength $points] < 2} {
        fail "fewer than two points in $path"
    }
    return $points
}

# point between two samples, linear in log frequency
proc between {from to fraction} {
    lassign $from f1 m1 p1
    lassign $to f2 m2 p2
    set frequency [expr {$f1 * pow($f2 / $f1, $fraction)}]
    set magnitude [expr {$m1 + $fraction * ($m2 - $m1)}]
    set phase [expr {$p1 + $fraction * ($p2 - $p1)}]
    return [list $frequency $magnitude $phase]
}

# phase margin at every 0 dB crossing, gain margin at every -180 degree crossing
# The phase is continuous, so a loop that has turned past -540 degrees is read there too.
proc margins {points} {
    set phase_margins {}
    set gain_margins {}
    for {set i 1} {$i < [llength $points]} {incr i} {
        set from [lindex $points [expr {$i - 1}]]
        set to [lindex $points $i]
        lassign $from f1 m1 p1
        lassign $to f2 m2 p2
        if {($m1 >= 0.0) != ($m2 >= 0.0)} {
            lassign [between $from $to [expr {$m1 / ($m1 - $m2)}]] frequency magnitude phase
            set margin [expr {180.0 + $phase}]
            while {$margin > 180.0} {
                set margin [expr {$margin - 360.0}]
            }
            while {$margin <= -180.0} {
                set margin [expr {$margin + 360.0}]
            }
            lappend phase_margins [list $frequency $margin]
        }
        set low [expr {min($p1, $p2)}]
        set high [expr {max($p1, $p2)}]
        set turn [expr {int(ceil(($low + 180.0) / 360.0))}]
        for {set level [expr {-180.0 + 360.0 * $turn}]} {$level <= $high} {set level [expr {$level + 360.0}]} {
            if {($p1 >= $level) == ($p2 >= $level)} {
                continue
            }
            lassign [between $from $to [expr {($p1 - $level) / ($p1 - $p2)}]] frequency magnitude phase
            lappend gain_margins [list $frequency [expr {-$magnitude}]]
        }
    }
    return [list $phase_margins $gain_margins]
}

# every case, then the least of each margin
set least_phase ""
set least_gain ""
set all_live 1
set every_unity 1
set every_turn 1
foreach {name live} $cases {
    set label [file rootname $name]
    lassign [margins [read_case [file join $folder $name]]] phase_margins gain_margins
    if {!$live} {
        set all_live 0
        puts "$label: circuit not live"
    }
    foreach crossing $phase_margins {
        lassign $crossing frequency margin
        puts [format "%s: phase margin %.2f deg at %.4g Hz" $label $margin $frequency]
        if {$least_phase eq "" || $margin < $least_phase} {
            set least_phase $margin
        }
    }
    foreach crossing $gain_margins {
        lassign $crossing frequency margin
        puts [format "%s: gain margin %.2f dB at %.4g Hz" $label $margin $frequency]
        if {$least_gain eq "" || $margin < $least_gain} {
            set least_gain $margin
        }
    }
    if {[llength $phase_margins] == 0} {
        set every_unity 0
        puts "$label: no 0 dB crossing in the sweep"
    }
    if {[llength $gain_margins] == 0} {
        set every_turn 0
        puts "$label: no -180 degree crossing in the sweep"
    }
}

# figures, nan unless every case is live and has the crossing
if {$all_live && $every_unity} {
    puts [format "pm_deg = %.4f" $least_phase]
} else {
    puts "pm_deg = nan"
}
if {$all_live && $every_turn} {
    puts [format "gm_db = %.4f" $least_gain]
} else {
    puts "gm_db = nan"
}

#!/usr/bin/env tclsh
# Noise contributors by block

# read the integrated noise that the noise bench printed
proc fail {message} {
    puts stderr "noise_contributors: $message"
    exit 1
}

set path [expr {$argc > 0 ? [lindex $argv 0] : [file join $::env(SIGNOFF_DIR) noise_contributions.txt]}]
if {![file readable $path]} {
    fail "cannot read $path"
}
set handle [open $path]
set lines [split [read $handle] "\n"]
close $handle

set number {[-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?}
set total ""
array set block {}
set devices {}
foreach line $lines {
    set line [string trim $line]
    if {![string match onoise_total* $line]} {
        continue
    }
    if {![regexp "^(\\S+) = ($number)\$" $line -> name value]} {
        fail "unreadable line: $line"
    }
    if {$name eq "onoise_total"} {
        set total $value
        continue
    }

    # keep one total for each device, not its separate sources
    if {[regexp {^onoise_total\.m\.(.+)\.msky130_fd_pr__[a-z0-9_]+$} $name -> device]} {
    } elseif {[regexp {^onoise_total_r\.(.+)\.r(body|head)$} $name -> device]} {
    } elseif {[regexp {^onoise_total\.m\..+\.msky130_fd_pr__[a-z0-9_]+\.[a-z0-9]+$} $name]
              || [regexp {^onoise_total_r\..+\.r(body|head)_(1overf|thermal)$} $name]
              || [regexp {^onoise_total_r[a-z0-9_]*_(1overf|thermal)$} $name]} {
        continue
    } elseif {[regexp {^onoise_total_(r[a-z0-9_]*)$} $name -> device]} {
    } else {
        fail "unknown noise source: $name"
    }
    if {![regexp {^xdut\.x([a-z0-9_]+)\.} $device -> cell]} {
        set cell bench
    }
    set device [string map {xdut. {}} $device]
    set key $device
    if {![info exists power($key)]} {
        set power($key) 0.0
        lappend devices $key
    }
    set power($key) [expr {$power($key) + $value * $value}]
    if {![info exists block($cell)]} {
        set block($cell) 0.0
    }
    set block($cell) [expr {$block($cell) + $value * $value}]
}
if {$total eq ""} {
    fail "no onoise_total in $path"
}
if {[llength $devices] == 0} {
    fail "no device contributions in $path"
}

# check that the blocks add up to the total
set sum 0.0
foreach cell [array names block] {
    set sum [expr {$sum + $block($cell)}]
}
if {abs(sqrt($sum) - $total) > 0.02 * $total} {
    fail [format "blocks add up to %.4g V, total is %.4g V" [expr {sqrt($sum)}] $total]
}

# print each block, then the largest devices
foreach cell [lsort [array names block]] {
    puts [format "vn_%s_uv = %.4g" $cell [expr {sqrt($block($cell)) * 1e6}]]
}
set ranked [lsort -real -decreasing -index 1 [lmap key $devices {list $key $power($key)}]]
set rank 0
foreach entry [lrange $ranked 0 4] {
    incr rank
    puts [format "largest contributor %d: %s, %.4g uVrms" $rank [lindex $entry 0] [expr {sqrt([lindex $entry 1]) * 1e6}]]
}

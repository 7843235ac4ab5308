#!/usr/bin/env tclsh
# Project tests and sign-off

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
lassign $argv gain width
set passed 0
set failed 0

proc result {label ok} {
    global passed failed
    if {$ok} {
        incr passed
        puts "pass: $label"
    } else {
        incr failed
        puts "FAIL: $label"
    }
}

# rebuild the generated ladder and compare it with the committed one
puts "== building the trim ladder from scripts/gen_trim.tcl, gain $gain, width $width um"
file mkdir build
set status [catch {exec tclsh scripts/gen_trim.tcl $gain $width > build/vref_trim.spice 2>@stderr} output]
set same 0
if {$status == 0} {
    set committed [open circuits/vref_trim.spice]
    set built [open build/vref_trim.spice]
    set same [expr {[read $committed] eq [read $built]}]
    close $committed
    close $built
}
result "circuits/vref_trim.spice equals a fresh build" [expr {$status == 0 && $same}]

# run every configuration whole
foreach config [lsort [glob signoff/*.toml]] {
    if {[string match *.limits.toml $config] || [string match */corners.toml $config]} {
        continue
    }
    puts "== signoff run $config"
    set log build/[file rootname [file tail $config]].signoff.log
    set status [catch {exec signoff run $config > $log 2>@1} output]
    set handle [open $log]
    set text [string trimright [read $handle]]
    close $handle
    puts $text
    set last [lindex [split $text "\n"] end]
    result "signoff run $config ($last)" [expr {$status == 0 && [regexp {^SIGNOFF (PASS|OPEN)} $last]}]
}

# open items
puts "== signoff/pending"
if {[file exists signoff/pending]} {
    set handle [open signoff/pending]
    puts [string trimright [read $handle]]
    close $handle
}

# own tests
foreach test [lsort [glob tests/test_*.tcl tests/test_*.py]] {
    puts "== $test"
    set interpreter [expr {[file extension $test] eq ".py" ? "python3" : "tclsh"}]
    set status [catch {exec $interpreter $test 2>@1} output]
    puts $output
    foreach line [split $output "\n"] {
        if {[string match "pass: *" $line]} {
            incr passed
        } elseif {[string match "FAIL: *" $line]} {
            incr failed
        }
    }
    if {$status != 0 && ![regexp -line {^FAIL: } $output]} {
        result "$test ran to its end" 0
    }
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]

#!/usr/bin/env tclsh
# Tests of the loop margin reader

set here [file dirname [file normalize [info script]]]
set script [file join [file dirname $here] benches loop_margins.tcl]
source [file join $here harness.tcl]

proc near {value target} {
    return [expr {[string is double -strict $value] && abs($value - $target) < 0.01}]
}

# known answer, three 0 dB crossings and two -180 degree crossings
puts "== known loop gain"
lassign [run loop_known] status output
check "known case runs" [expr {$status == 0}]
check "least phase margin is 20 deg, at the third crossing" [near [figure $output pm_deg] 20.0]
check "least gain margin is 25 dB, at the first -180 degree crossing" [near [figure $output gm_db] 25.0]
check "second 0 dB crossing read at 31.6 kHz" [regexp {phase margin 40\.00 deg at 3\.162e\+04 Hz} $output]
check "second -180 degree crossing read at 31.6 MHz" [regexp {gain margin 40\.00 dB at 3\.162e\+07 Hz} $output]

# least of two cases, in both orders
puts "== two cases in both orders"
foreach order {a b} {
    lassign [run loop_order_$order] status output
    check "order $order: least phase margin is 50 deg" [near [figure $output pm_deg] 50.0]
    check "order $order: least gain margin is 30 dB" [near [figure $output gm_db] 30.0]
}

# nan where a crossing or a live circuit is missing
puts "== cases without a figure"
lassign [run loop_no_turn] status output
check "no -180 degree crossing gives gm_db = nan" [expr {$status == 0 && [figure $output gm_db] eq "nan"}]
check "phase margin still read without a -180 degree crossing" [near [figure $output pm_deg] 75.0]
lassign [run loop_dead] status output
check "a dead case gives pm_deg = nan" [expr {$status == 0 && [figure $output pm_deg] eq "nan"}]
check "a dead case gives gm_db = nan" [expr {[figure $output gm_db] eq "nan"}]

# bad input must fail
puts "== bad input"
lassign [run loop_garbled] status output
check "garbled number fails" [expr {$status != 0 && [figure $output pm_deg] eq ""}]
lassign [run loop_missing_case] status output
check "missing case file fails" [expr {$status != 0 && [figure $output pm_deg] eq ""}]
lassign [run loop_empty_list] status output
check "empty case list fails" [expr {$status != 0}]
lassign [run no_such_folder] status output
check "missing case list fails" [expr {$status != 0}]

puts "loop margins: $passed passed, $failed failed"
exit [expr {$failed > 0}]

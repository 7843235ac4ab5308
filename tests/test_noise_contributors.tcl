#!/usr/bin/env tclsh
# Tests of the noise contributor split

set here [file dirname [file normalize [info script]]]
set script [file join [file dirname $here] benches noise_contributors.tcl]
source [file join $here harness.tcl]

# known answer
lassign [run noise_known.txt] status output
check "known case runs" [expr {$status == 0}]
set core [figure $output vn_core_uv]
set trim [figure $output vn_trim_uv]
check "core share is 3 uV" [expr {$core ne "" && abs($core - 3.0) < 0.01}]
check "trim share is 4 uV" [expr {$trim ne "" && abs($trim - 4.0) < 0.01}]
check "bench resistor stands in its own group" [expr {[figure $output vn_bench_uv] ne "" && [figure $output vn_bench_uv] == 0}]

# largest first, in both orders
lassign [run noise_order_a.txt] status output
check "order a: xpinn is largest" [regexp {largest contributor 1: xbuffer\.xpinn, 4 uVrms} $output]
lassign [run noise_order_b.txt] status output
check "order b: xpinp is largest" [regexp {largest contributor 1: xbuffer\.xpinp, 4 uVrms} $output]

# bad input must fail
lassign [run noise_garbled.txt] status output
check "garbled number fails" [expr {$status != 0}]
lassign [run noise_short_total.txt] status output
check "blocks that do not add up fail" [expr {$status != 0}]
lassign [run noise_no_total.txt] status output
check "missing total fails" [expr {$status != 0}]
lassign [run no_such_file.txt] status output
check "missing file fails" [expr {$status != 0}]

puts "noise contributors: $passed passed, $failed failed"
exit [expr {$failed > 0}]

# Shared parts of the project's Tcl tests: a tested script run on one case, a check, and a figure
# read from its output. A test sets here and script before it sources this file.

set passed 0
set failed 0

proc run {case} {
    global here script
    set path [file join $here cases $case]
    set status [catch {exec tclsh $script $path 2>@1} output]
    return [list $status $output]
}

proc check {label condition} {
    global passed failed
    if {$condition} {
        incr passed
        puts "pass: $label"
    } else {
        incr failed
        puts "FAIL: $label"
    }
}

proc figure {output name} {
    if {[regexp -line "^$name = (\\S+)\$" $output -> value]} {
        return $value
    }
    return ""
}

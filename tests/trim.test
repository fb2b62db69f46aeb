package require tcltest 2
namespace import ::tcltest::*
source [file join $::projectRoot lib files.tcl]
source [file join $::projectRoot lib trim.tcl]
source [file join $::projectRoot lib logscan.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc readCase {name} {
    files::slurp [file join $::projectRoot tests cases $name]
}

# HEADROOM
test headroom-positive {a positive offset is judged on the side that pulls vout down} -body {
    trim::headroom 17.5 1.0 -15.7
} -result 15.7

test headroom-ends-swapped {the same ends in the other order give the same headroom} -body {
    trim::headroom -15.7 1.0 17.5
} -result 15.7

test headroom-negative {a negative offset is judged on the side that pulls vout up} -body {
    trim::headroom 17.5 -2.0 -15.7
} -result 17.5

test headroom-negative-swapped {and with the ends swapped} -body {
    trim::headroom -15.7 -2.0 17.5
} -result 17.5

test headroom-short {an offset beyond the reach gives a negative headroom} -body {
    near [trim::headroom 20.0 9.0 1.5] -1.5 1e-12
} -result 1

test headroom-not-monotonic {ends on one side of code 32 fail} -body {
    trim::headroom 3.0 1.0 2.0
} -returnCodes error -match glob -result {*either side*}

test headroom-garbled {a value that is not a number fails} -body {
    trim::headroom 17.5 nan? -15.7
} -returnCodes error -match glob -result {*not a number*}

# PRINTED FIGURES
test figures-case {the offsets of a trim_step log are read} -body {
    set values [logscan::figures [readCase trim_step_run.log] {offset_code0_mv offset_mid_mv offset_code63_mv}]
    list [near [dict get $values offset_code0_mv] 17.5277 1e-3] [near [dict get $values offset_mid_mv] 1.0621 1e-3] \
        [near [dict get $values offset_code63_mv] -15.6646 1e-3]
} -result {1 1 1}

test figures-missing {a figure that was never printed fails} -body {
    logscan::figures [readCase trim_step_run.log] {offset_code31_mv}
} -returnCodes error -match glob -result {*was not printed*}

test figures-truncated {a log cut before its closing note fails} -body {
    set text [readCase trim_step_run.log]
    logscan::figures [string range $text 0 [string first "Note:" $text]-1] {offset_mid_mv}
} -returnCodes error -match glob -result {*ends early*}

test figures-garbled {a figure printed with no number fails} -body {
    logscan::figures "Circuit: x\noffset_mid_mv = 1.0e+00x\nNote: Simulation executed from .control section\n" {offset_mid_mv}
} -returnCodes error -match glob -result {*not a number*}

cleanupTests

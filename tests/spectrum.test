package require tcltest 2
namespace import ::tcltest::*
source [file join $::projectRoot lib spectrum.tcl]

proc tone {count cycles amplitude second third {offset 0.9}} {
    set samples {}
    for {set n 0} {$n < $count} {incr n} {
        set phase [expr {2 * acos(-1) * $cycles * $n / $count}]
        lappend samples [expr {$offset + $amplitude * sin($phase) + $second * cos(2 * $phase) \
            + $third * sin(3 * $phase + 0.4)}]
    }
    return $samples
}

proc rounded {figures} {
    dict map {name value} $figures {format %.3f $value}
}

test harmonics-known {a tone with 1% second and 0.1% third harmonic} -body {
    rounded [spectrum::harmonics [tone 4096 13 0.3 0.003 0.0003] 13 5]
} -result {peak 0.300 hd2_db -40.000 hd3_db -60.000 thd_db -39.957}

test harmonics-third-larger {the third harmonic above the second, each read at its own bin} -body {
    rounded [spectrum::harmonics [tone 4096 13 0.3 0.0003 0.003] 13 5]
} -result {peak 0.300 hd2_db -60.000 hd3_db -40.000 thd_db -39.957}

test harmonics-offset {the mean is taken out, so an offset moves nothing} -body {
    rounded [spectrum::harmonics [tone 4096 13 0.3 0.003 0.0003 1.4] 13 5]
} -result {peak 0.300 hd2_db -40.000 hd3_db -60.000 thd_db -39.957}

test harmonics-short {a record too short for the highest harmonic fails} -body {
    spectrum::harmonics [tone 200 13 0.3 0 0] 13 5
} -returnCodes error -match glob -result {*too few*}

test harmonics-garbled {a sample that is not a number fails} -body {
    set samples [tone 4096 13 0.3 0 0]
    lset samples 100 nan
    spectrum::harmonics $samples 13 5
} -returnCodes error -match glob -result {*is not a number*}

test harmonics-silent {a record with no tone fails} -body {
    spectrum::harmonics [lrepeat 4096 0.9] 13 5
} -returnCodes error -match glob -result {no tone*}

cleanupTests

package require tcltest 2
namespace import ::tcltest::*
source [file join $::projectRoot lib measure.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc butterworth {x} {expr {-10 * log10(1 + $x ** 4)}}

# -3 DB FREQUENCY
test f3db-butterworth {exact on a Butterworth response} -body {
    near [measure::f3db 949.7 [butterworth 0.9497] 1050.4 [butterworth 1.0504]] 1000.0 1e-6
} -result 1

test f3db-scaled {a corner at 2 kHz reads as 2 kHz, not 1 kHz} -body {
    near [measure::f3db 1899.4 [butterworth 0.9497] 2100.8 [butterworth 1.0504]] 2000.0 1e-6
} -result 1

test f3db-outside {two points above the corner still give it} -body {
    near [measure::f3db 1000 [butterworth [expr {1000 / 993.6}]] 2000 [butterworth [expr {2000 / 993.6}]]] 993.6 1e-6
} -result 1

test f3db-order {points in either order} -body {
    expr {[measure::f3db 949.7 -2.6 1050.4 -3.4] == [measure::f3db 1050.4 -3.4 949.7 -2.6]}
} -result 1

test f3db-swapped {gains exchanged between the frequencies read as a rising response and fail} -body {
    measure::f3db 1000 [butterworth 2.0] 2000 [butterworth 1.0]
} -returnCodes error -match glob -result {*does not fall*}

test f3db-gain {a gain at or above the passband fails} -body {
    measure::f3db 949.7 0.1 1050.4 -3.4
} -returnCodes error -match glob -result {*not below the passband}

test f3db-garbled {a garbled value fails} -body {
    measure::f3db 900 -2.0 abc -4.0
} -returnCodes error -match glob -result {*not a number*}

# TONE FIT
proc tones {count period parts {dc 0.0}} {
    set pi [expr {acos(-1)}]
    set samples {}
    for {set n 0} {$n < $count} {incr n} {
        set value $dc
        foreach {harmonic amplitude phase} $parts {
            set value [expr {$value + $amplitude * sin(2 * $pi * $harmonic * $n / $period + $phase)}]
        }
        lappend samples $value
    }
    return $samples
}

proc ringing {samples radius angle size} {
    set result {}
    set n 0
    foreach value $samples {
        lappend result [expr {$value + $size * pow($radius, $n) * cos($angle * $n + 0.3)}]
        incr n
    }
    return $result
}

# A whole common period as one segment
proc whole {samples period harmonics {modes {}}} {
    measure::segment_fit [list $samples] $period $period $harmonics $modes
}

test tone-known {two tones with their amplitudes, phases and the dc} -body {
    set fit [whole [tones 1000 1000 {1 0.2 0.7 2 0.05 -1.1} 0.9] 1000 {1 2}]
    lassign [dict get $fit amplitude] low high
    lassign [dict get $fit phase] lowPhase highPhase
    list [near $low 0.2 1e-9] [near $high 0.05 1e-9] [near $lowPhase 0.7 1e-9] [near $highPhase -1.1 1e-9] \
        [near [dict get $fit dc] 0.9 1e-9]
} -result {1 1 1 1 1}

test tone-order {amplitudes come back in the order of the harmonics asked for} -body {
    set samples [tones 100 100 {1 0.2 0 2 0.05 0}]
    set result {}
    foreach order {{2 1} {1 2}} {
        lappend result [lmap value [dict get [whole $samples 100 $order] amplitude] {format %.4f $value}]
    }
    return $result
} -result {{0.0500 0.2000} {0.2000 0.0500}}

test tone-modes {ringing at known poles is fitted out, and without the modes it is not} -body {
    set samples [ringing [tones 1000 1000 {1 0.14 0.2 2 0.024 0.5}] 0.99557 0.004444 0.002]
    set with [dict get [whole $samples 1000 {1 2} {{0.99557 0.004444}}] amplitude]
    set without [dict get [whole $samples 1000 {1 2}] amplitude]
    list [near [lindex $with 0] 0.14 1e-9] [near [lindex $with 1] 0.024 1e-9] [expr {abs([lindex $without 0] / 0.14 - 1) > 1e-4}]
} -result {1 1 1}

test tone-nyquist {a harmonic at half the samples of a period fails} -body {
    whole [tones 100 100 {1 0.2 0}] 100 {50}
} -returnCodes error -match glob -result {*does not fit*}

test tone-repeat {a harmonic asked for twice fails} -body {
    whole [tones 100 100 {1 0.2 0}] 100 {1 1}
} -returnCodes error -match glob -result {*repeat}

test tone-mode-growing {a mode that does not decay fails} -body {
    whole [tones 100 100 {1 0.2 0}] 100 {1} {{1.01 0.1}}
} -returnCodes error -match glob -result {*not a decaying*}

# RECORDS AND GAINS
set lowGain [expr {pow(10, [butterworth [expr {1000 / 993.6}]] / 20)}]
set highGain [expr {pow(10, [butterworth [expr {2000 / 993.6}]] / 20)}]
set output [list 1 [expr {0.2 * $lowGain}] -0.4 2 [expr {0.15 * $highGain}] -0.9]

proc corner_case {inputParts outputParts} {
    set input [list [tones 1000 1000 $inputParts 0.9]]
    set output [list [ringing [tones 1000 1000 $outputParts 0.9] 0.99557 0.004444 0.001]]
    set gains [dict get [measure::segment_gains $input $output 1000 1000 {1 2} {{0.99557 0.004444}}] gain]
    measure::f3db 1000 [lindex $gains 0] 2000 [lindex $gains 1]
}

test gains-corner {tones of known gains at 1 and 2 kHz give the known corner} -body {
    near [corner_case {1 0.2 0 2 0.15 0} $output] 993.6 1e-4
} -result 1

test gains-swapped {input tones exchanged give another corner} -body {
    set corner [corner_case {1 0.15 0 2 0.2 0} $output]
    expr {abs($corner / 993.6 - 1) > 0.05}
} -result 1

set cases [file join $::projectRoot tests cases]

test record-garbled {a garbled record fails} -body {
    measure::read_columns [file join $cases tones_garbled_vout.txt]
} -returnCodes error -match glob -result {*tones_garbled_vout.txt:3: *not a number}

test record-nan {a nan from a failed run fails} -body {
    measure::read_columns [file join $cases tones_nan_vout.txt]
} -returnCodes error -match glob -result {*tones_nan_vout.txt:3: 'nan' is not a number}

test gains-mismatch {segments of different lengths fail} -body {
    measure::segment_gains [list [tones 1000 1000 {1 0.2 0} 0.9]] [list [tones 999 1000 {1 0.14 0} 0.9]] \
        1000 1000 {1}
} -returnCodes error -match glob -result {*different sample counts}

test gains-no-input {a record without the input tone fails} -body {
    measure::segment_gains [list [tones 1000 1000 {1 0.2 0} 0.9]] [list [tones 1000 1000 {1 0.14 0 2 0.02 0} 0.9]] \
        1000 1000 {1 2}
} -returnCodes error -match glob -result {no input tone at harmonic 2*}

# SEGMENT FIT
proc segments_of {samples stride length} {
    set result {}
    for {set start 0} {$start < [llength $samples]} {incr start $stride} {
        lappend result [lrange $samples $start [expr {$start + $length - 1}]]
    }
    return $result
}

proc segment_ringing {segments radius angle sizes} {
    lmap segment $segments size $sizes {
        set n 0
        lmap value $segment {
            set value [expr {$value + $size * pow($radius, $n) * cos($angle * $n + 0.3 * $size / abs($size))}]
            incr n
            set value
        }
    }
}

set mode {0.99557 0.004444}
set ringSizes {0.002 -0.0015 0.0008 0.0025}
set segmentSamples [segment_ringing [segments_of [tones 1000 1000 {1 0.14 0.2 2 0.024 0.5} 0.9] 250 250] \
    {*}$mode $ringSizes]

test segment-known {tones, phases and dc of segments that each ring from their own start} -body {
    set fit [measure::segment_fit $segmentSamples 250 1000 {1 2} [list $mode]]
    lassign [dict get $fit amplitude] low high
    lassign [dict get $fit phase] lowPhase highPhase
    list [near $low 0.14 1e-9] [near $high 0.024 1e-9] [near $lowPhase 0.2 1e-9] [near $highPhase 0.5 1e-9] \
        [near [dict get $fit dc] 0.9 1e-9] [expr {[dict get $fit rms] < 1e-12}] [dict get $fit used]
} -result {1 1 1 1 1 1 1000}

test segment-gap {segments shorter than their stride stand at their own start} -body {
    set samples [segment_ringing [segments_of [tones 1000 1000 {1 0.14 0.2 2 0.024 0.5} 0.9] 250 200] \
        {*}$mode $ringSizes]
    set fit [measure::segment_fit $samples 250 1000 {1 2} [list $mode]]
    list [near [lindex [dict get $fit amplitude] 0] 0.14 1e-9] [near [lindex [dict get $fit phase] 1] 0.5 1e-9]
} -result {1 1}

test segment-order {segments out of order misread the tones} -body {
    lassign $segmentSamples first second third fourth
    set fit [measure::segment_fit [list $first $third $second $fourth] 250 1000 {1 2} [list $mode]]
    expr {abs([lindex [dict get $fit amplitude] 0] / 0.14 - 1) > 0.01}
} -result 1

test segment-sign {an inverted tone shows a phase of pi} -body {
    set fit [measure::segment_fit [segments_of [tones 1000 1000 {1 -0.3 0}] 250 250] 250 1000 {1}]
    list [near [lindex [dict get $fit amplitude] 0] 0.3 1e-9] [near [expr {abs([lindex [dict get $fit phase] 0])}] [expr {acos(-1)}] 1e-9]
} -result {1 1}

test segment-own-modes {the joined segments with one set of modes misread the tones} -body {
    set fit [whole [concat {*}$segmentSamples] 1000 {1 2} [list $mode]]
    expr {abs([lindex [dict get $fit amplitude] 0] / 0.14 - 1) > 1e-4}
} -result 1

test segment-gains-corner {segments of known gains at 1 and 2 kHz give the known corner} -body {
    set inputs [segments_of [tones 1000 1000 {1 0.2 0 2 0.1 0} 0.9] 250 250]
    set outputs [segment_ringing [segments_of [tones 1000 1000 \
        [list 1 [expr {0.2 * $lowGain}] -0.4 2 [expr {0.1 * $highGain}] -0.9] 0.9] 250 250] {*}$mode $ringSizes]
    set gains [dict get [measure::segment_gains $inputs $outputs 250 1000 {1 2} [list $mode]] gain]
    near [measure::f3db 1000 [lindex $gains 0] 2000 [lindex $gains 1]] 993.6 1e-4
} -result 1

test segment-missing {a segment without samples fails} -body {
    measure::segment_fit [lreplace $segmentSamples 2 2 {}] 250 1000 {1 2} [list $mode]
} -returnCodes error -result {segment 2 holds no samples}

test segment-short {a segment cut short fails} -body {
    measure::segment_fit [lreplace $segmentSamples 3 3 [lrange [lindex $segmentSamples 3] 0 199]] 250 1000 {1 2}
} -returnCodes error -result {segment 3 holds 200 samples, segment 0 holds 250}

test segment-garbled {a garbled sample fails} -body {
    measure::segment_fit [lreplace $segmentSamples 1 1 [lreplace [lindex $segmentSamples 1] 7 7 nan]] 250 1000 {1 2}
} -returnCodes error -result {sample 7 of segment 1 'nan' is not a number}

test segment-overlap {segments longer than their stride fail} -body {
    measure::segment_fit $segmentSamples 200 1000 {1 2}
} -returnCodes error -match glob -result {*overlap*}

test segment-gains-count {input and output segments of different counts fail} -body {
    measure::segment_gains [lrange $segmentSamples 0 2] $segmentSamples 250 1000 {1 2}
} -returnCodes error -result {3 input segments and 4 output segments}

# LINEAR FIT
test linfit-known {recovers k2, the leak and the offset with their signs} -body {
    set rows {}
    foreach v1 {0.1 -0.1 0.05 -0.07} {
        foreach vout {-0.1 0.0 0.08} {
            lappend rows [list [expr {0.00625 * $v1 - 0.0002 * $vout + 1e-5}] $v1 $vout 1.0]
        }
    }
    lassign [measure::linfit $rows] k2 leak offset
    list [near $k2 0.00625 1e-12] [near $leak -0.0002 1e-12] [near $offset 1e-5 1e-12]
} -result {1 1 1}

test linfit-singular {terms that move together fail} -body {
    measure::linfit {{1 1 2} {2 2 4} {3 3 6}}
} -returnCodes error -match glob -result {singular*}

test linfit-short {too few rows fail} -body {
    measure::linfit {{1 1 1}}
} -returnCodes error -result {need more rows than terms}

test fit-rms-known {residuals of +-2e-6 about the fitted line give 2e-6} -body {
    set rows {}
    foreach x {-0.1 0.0 0.1 0.2} sign {1 -1 1 -1} {
        lappend rows [list [expr {0.5 * $x + 1e-3 + $sign * 2e-6}] $x 1.0]
    }
    near [measure::fit_rms $rows {0.5 1e-3}] 2e-6 1e-12
} -result 1

test fit-rms-wrong-length {a row that does not match the coefficients fails} -body {
    measure::fit_rms {{1.0 1.0 1.0} {2.0 2.0}} {1.0 0.0}
} -returnCodes error -match glob -result {row '2.0 2.0' does not match*}

test fit-rms-empty {no rows fail} -body {
    measure::fit_rms {} {1.0}
} -returnCodes error -result {no rows}

# READING DATA
test read-missing {a missing file fails} -body {
    measure::read_columns /nonexistent/samples.txt
} -returnCodes error -match glob -result {no data file*}

test read-garbled {a garbled line fails} -setup {
    set path [makeFile "1e-6 0.9\n2e-6 nan-ish\n" garbled.txt]
} -body {
    measure::read_columns $path
} -cleanup {
    removeFile garbled.txt
} -returnCodes error -match glob -result {*not a number}

test read-short {a line with a missing column fails} -setup {
    set path [makeFile "1e-6 0.9\n2e-6\n" short.txt]
} -body {
    measure::read_columns $path
} -cleanup {
    removeFile short.txt
} -returnCodes error -match glob -result {*expected 2 numbers*}

test read-good {columns come back in order} -setup {
    set path [makeFile "1e-6 0.9\n2e-6 0.8\n" good.txt]
} -body {
    measure::read_columns $path
} -cleanup {
    removeFile good.txt
} -result {{1e-6 2e-6} {0.9 0.8}}


# DRIFT
test drift-known {a 0.4 mV departure on a 0.4 V step is 0.1%} -body {
    near [measure::drift_pct {0.7 0.7001 0.7004 0.7002} 0.4] 0.1 1e-9
} -result 1

test drift-order {a departure below or above the start counts the same} -body {
    near [measure::drift_pct {0.7 0.6996 0.7001} 0.4] [measure::drift_pct {0.7 0.7004 0.6999} 0.4] 1e-9
} -result 1

test drift-sign {a falling step gives the same share} -body {
    near [measure::drift_pct {0.7 0.7004} -0.4] 0.1 1e-9
} -result 1

test drift-empty {one sample fails} -body {
    measure::drift_pct {0.7} 0.4
} -returnCodes error -result {need at least two samples}

cleanupTests

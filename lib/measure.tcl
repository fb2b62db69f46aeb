package require Tcl 8.6
package provide measure 1.0

namespace eval measure {
    namespace export read_columns linfit tone_fit tone_gains f3db
}

# READ NGSPICE WRDATA
# Returns a list of columns. Every line must hold the same count of finite
# numbers.
proc measure::read_columns {path {count 2}} {
    if {![file readable $path]} {
        error "no data file $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set columns [lrepeat $count {}]
    set lineNumber 0
    foreach line [split $text \n] {
        incr lineNumber
        set line [string trim $line]
        if {$line eq ""} continue
        if {[llength $line] != $count} {
            error "$path:$lineNumber: expected $count numbers, got '$line'"
        }
        for {set index 0} {$index < $count} {incr index} {
            set value [lindex $line $index]
            if {![string is double -strict $value] || [string match -nocase *n* $value]} {
                error "$path:$lineNumber: '$value' is not a number"
            }
            lset columns $index [linsert [lindex $columns $index] end $value]
        }
    }
    if {[llength [lindex $columns 0]] == 0} {
        error "$path holds no samples"
    }
    return $columns
}

# LINEAR LEAST SQUARES
# rows: list of {y x1 x2 ...}. Returns the coefficients of y = sum ck xk,
# from the normal equations solved by Gaussian elimination with pivoting.
proc measure::linfit {rows} {
    set terms [expr {[llength [lindex $rows 0]] - 1}]
    if {$terms < 1 || [llength $rows] < $terms + 1} {
        error "need more rows than terms"
    }
    for {set i 0} {$i < $terms} {incr i} {
        set vector($i) 0.0
        for {set j 0} {$j < $terms} {incr j} {
            set matrix($i,$j) 0.0
        }
    }
    foreach row $rows {
        if {[llength $row] != $terms + 1} {
            error "row '$row' has the wrong length"
        }
        set y [lindex $row 0]
        for {set i 0} {$i < $terms} {incr i} {
            set xi [lindex $row [expr {$i + 1}]]
            set vector($i) [expr {$vector($i) + $xi * $y}]
            for {set j 0} {$j < $terms} {incr j} {
                set matrix($i,$j) [expr {$matrix($i,$j) + $xi * [lindex $row [expr {$j + 1}]]}]
            }
        }
    }

    set scale 0.0
    for {set i 0} {$i < $terms} {incr i} {
        set scale [expr {max($scale, abs($matrix($i,$i)))}]
    }

    # forward elimination
    for {set k 0} {$k < $terms} {incr k} {
        set pivot $k
        for {set i [expr {$k + 1}]} {$i < $terms} {incr i} {
            if {abs($matrix($i,$k)) > abs($matrix($pivot,$k))} {
                set pivot $i
            }
        }
        if {abs($matrix($pivot,$k)) <= 1e-12 * $scale} {
            error "singular fit, the terms are not independent"
        }
        if {$pivot != $k} {
            for {set j 0} {$j < $terms} {incr j} {
                set swap $matrix($k,$j)
                set matrix($k,$j) $matrix($pivot,$j)
                set matrix($pivot,$j) $swap
            }
            set swap $vector($k)
            set vector($k) $vector($pivot)
            set vector($pivot) $swap
        }
        for {set i [expr {$k + 1}]} {$i < $terms} {incr i} {
            set factor [expr {$matrix($i,$k) / $matrix($k,$k)}]
            for {set j $k} {$j < $terms} {incr j} {
                set matrix($i,$j) [expr {$matrix($i,$j) - $factor * $matrix($k,$j)}]
            }
            set vector($i) [expr {$vector($i) - $factor * $vector($k)}]
        }
    }

    # back substitution
    set result [lrepeat $terms 0.0]
    for {set i [expr {$terms - 1}]} {$i >= 0} {incr i -1} {
        set sum $vector($i)
        for {set j [expr {$i + 1}]} {$j < $terms} {incr j} {
            set sum [expr {$sum - $matrix($i,$j) * [lindex $result $j]}]
        }
        lset result $i [expr {$sum / $matrix($i,$i)}]
    }
    return $result
}

# FIT RESIDUAL
# rows as for linfit, coefficients as linfit returns them. Returns the rms of
# y - sum ck xk over the rows.
proc measure::fit_rms {rows coefficients} {
    if {[llength $rows] == 0} {
        error "no rows"
    }
    set sum 0.0
    foreach row $rows {
        if {[llength $row] != [llength $coefficients] + 1} {
            error "row '$row' does not match [llength $coefficients] coefficients"
        }
        set residual [lindex $row 0]
        foreach x [lrange $row 1 end] coefficient $coefficients {
            set residual [expr {$residual - $coefficient * $x}]
        }
        set sum [expr {$sum + $residual * $residual}]
    }
    expr {sqrt($sum / [llength $rows])}
}

# -3 DB FREQUENCY
# log(|H|^-2 - 1) against log f is a straight line for a Butterworth
# low-pass, so the line through any two points gives the corner, also when
# both lie on one side of it. Gains are in dB relative to the passband gain.
proc measure::f3db {f1 db1 f2 db2} {
    foreach value [list $f1 $db1 $f2 $db2] {
        if {![string is double -strict $value]} {
            error "'$value' is not a number"
        }
    }
    if {$f1 <= 0 || $f2 <= 0 || $f1 == $f2} {
        error "frequencies must be positive and distinct"
    }
    set shape {}
    foreach db [list $db1 $db2] {
        if {$db >= 0} {
            error "gain $db dB is not below the passband"
        }
        lappend shape [expr {log(pow(10.0, -$db / 10.0) - 1.0)}]
    }
    set slope [expr {([lindex $shape 1] - [lindex $shape 0]) / (log($f2) - log($f1))}]
    if {$slope <= 0} {
        error "the response does not fall with frequency between $f1 and $f2 Hz"
    }
    expr {exp(log($f1) - [lindex $shape 0] / $slope)}
}

# TONE FIT
# Least squares of dc plus a sine and a cosine at each harmonic of a common
# period, over the first whole common periods of the samples. Over whole
# periods these terms are orthogonal, so each tone's pair is its correlation
# with the samples. modes lists decaying oscillations {radius angle} (per
# sample) that are fitted alongside, so that a start transient of known poles
# leaves the tones alone. Returns dc and, in the order of harmonics, each
# tone's amplitude and phase (of a sine).
proc measure::tone_fit {samples period harmonics {modes {}}} {
    if {![string is integer -strict $period] || $period < 4} {
        error "common period of '$period' samples is not usable"
    }
    if {[llength $harmonics] == 0} {
        error "no tones to fit"
    }
    foreach harmonic $harmonics {
        if {![string is integer -strict $harmonic] || $harmonic < 1 || 2 * $harmonic >= $period} {
            error "harmonic '$harmonic' does not fit a period of $period samples"
        }
    }
    if {[llength [lsort -unique $harmonics]] != [llength $harmonics]} {
        error "harmonics $harmonics repeat"
    }
    foreach mode $modes {
        lassign $mode radius angle
        if {[llength $mode] != 2 || ![string is double -strict $radius] || ![string is double -strict $angle]
                || $radius <= 0 || $radius >= 1} {
            error "mode '$mode' is not a decaying {radius angle}"
        }
    }
    set count [llength $samples]
    if {$count < $period} {
        error "need at least one common period of $period samples, got $count"
    }
    set count [expr {$count / $period * $period}]

    set pi [expr {acos(-1)}]
    set rows {}
    for {set n 0} {$n < $count} {incr n} {
        set value [lindex $samples $n]
        if {![string is double -strict $value]} {
            error "sample $n '$value' is not a number"
        }
        set row [list $value 1.0]
        foreach harmonic $harmonics {
            set angle [expr {2.0 * $pi * $harmonic * ($n % $period) / $period}]
            lappend row [expr {sin($angle)}] [expr {cos($angle)}]
        }
        foreach mode $modes {
            lassign $mode radius angle
            set decay [expr {pow($radius, $n)}]
            lappend row [expr {$decay * cos($angle * $n)}] [expr {$decay * sin($angle * $n)}]
        }
        lappend rows $row
    }
    set fit [linfit $rows]

    set amplitudes {}
    set phases {}
    foreach harmonic $harmonics {
        set index [expr {1 + 2 * [llength $amplitudes]}]
        set a [lindex $fit $index]
        set b [lindex $fit [expr {$index + 1}]]
        lappend amplitudes [expr {hypot($a, $b)}]
        lappend phases [expr {atan2($b, $a)}]
    }
    dict create dc [lindex $fit 0] amplitude $amplitudes phase $phases used $count
}

# TONE GAINS
# Gain in dB of each tone from an input to an output record, each a wrdata
# pair of columns sampled once a clock period from the same instant. Only
# the output is fitted with the modes, because the input carries no transient.
proc measure::tone_gains {inputPath outputPath period harmonics {modes {}}} {
    set input [lindex [read_columns $inputPath] 1]
    set output [lindex [read_columns $outputPath] 1]
    if {[llength $input] != [llength $output]} {
        error "$inputPath and $outputPath hold different sample counts"
    }
    set inputFit [tone_fit $input $period $harmonics]
    set outputFit [tone_fit $output $period $harmonics $modes]
    set gains {}
    foreach harmonic $harmonics in [dict get $inputFit amplitude] out [dict get $outputFit amplitude] {
        if {$in <= 1e-9} {
            error "no input tone at harmonic $harmonic in $inputPath"
        }
        lappend gains [expr {20.0 * log10($out / $in)}]
    }
    return $gains
}

# DRIFT
# Largest departure of the samples from the first one, as a share of height.
proc measure::drift_pct {samples height} {
    if {[llength $samples] < 2} {
        error "need at least two samples"
    }
    if {$height == 0} {
        error "zero step height"
    }
    set first [lindex $samples 0]
    set worst 0.0
    foreach value $samples {
        set worst [expr {max($worst, abs($value - $first))}]
    }
    expr {$worst / abs($height) * 100.0}
}

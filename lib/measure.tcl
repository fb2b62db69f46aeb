package require Tcl 8.6
package provide measure 1.0

namespace eval measure {
    namespace export read_columns linfit segment_fit segment_gains f3db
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

# TONES AND MODES OF A FIT
proc measure::check_tones {period harmonics modes} {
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
}

proc measure::tone_terms {n period harmonics} {
    set terms {}
    foreach harmonic $harmonics {
        set angle [expr {2.0 * acos(-1) * $harmonic * ($n % $period) / $period}]
        lappend terms [expr {sin($angle)}] [expr {cos($angle)}]
    }
    return $terms
}

proc measure::mode_terms {n mode} {
    lassign $mode radius angle
    set decay [expr {pow($radius, $n)}]
    list [expr {$decay * cos($angle * $n)}] [expr {$decay * sin($angle * $n)}]
}

# dc, then each tone's amplitude and phase from its sine and cosine terms
proc measure::tone_parts {fit harmonics} {
    set amplitudes {}
    set phases {}
    foreach harmonic $harmonics {
        set index [expr {1 + 2 * [llength $amplitudes]}]
        set a [lindex $fit $index]
        set b [lindex $fit [expr {$index + 1}]]
        lappend amplitudes [expr {hypot($a, $b)}]
        lappend phases [expr {atan2($b, $a)}]
    }
    dict create dc [lindex $fit 0] amplitude $amplitudes phase $phases
}

# SEGMENT FIT
# Least squares of dc plus a sine and a cosine at each harmonic of a common
# period, over segments of that period that were simulated apart. Sample j
# of segment k stands at index stride k + j, where the tones are fitted.
# modes lists decaying oscillations {radius angle} (per sample), fitted for
# each segment alone in its own index j, so that each segment's start
# transient of known poles leaves the tones alone. Returns dc and, in the
# order of harmonics, each tone's amplitude and phase (of a sine), the count
# of samples used and the rms of the residual.
proc measure::segment_fit {segments stride period harmonics {modes {}}} {
    check_tones $period $harmonics $modes
    if {![string is integer -strict $stride] || $stride < 1} {
        error "segment stride of '$stride' samples is not usable"
    }
    if {[llength $segments] == 0} {
        error "no segments to fit"
    }
    set length [llength [lindex $segments 0]]
    set k 0
    foreach segment $segments {
        if {[llength $segment] == 0} {
            error "segment $k holds no samples"
        }
        if {[llength $segment] != $length} {
            error "segment $k holds [llength $segment] samples, segment 0 holds $length"
        }
        incr k
    }
    if {$length > $stride} {
        error "segments of $length samples overlap at a stride of $stride"
    }

    set modeCount [llength $modes]
    set rows {}
    set k 0
    foreach segment $segments {
        set before [lrepeat [expr {2 * $modeCount * $k}] 0.0]
        set after [lrepeat [expr {2 * $modeCount * ([llength $segments] - $k - 1)}] 0.0]
        set j 0
        foreach value $segment {
            if {![string is double -strict $value] || [string match -nocase *n* $value]} {
                error "sample $j of segment $k '$value' is not a number"
            }
            set row [concat [list $value 1.0] [tone_terms [expr {$stride * $k + $j}] $period $harmonics] $before]
            foreach mode $modes {
                lappend row {*}[mode_terms $j $mode]
            }
            lappend rows [concat $row $after]
            incr j
        }
        incr k
    }
    set fit [linfit $rows]
    dict replace [tone_parts $fit $harmonics] used [llength $rows] rms [fit_rms $rows $fit]
}

# SEGMENT GAINS
# Gain in dB of each tone from the input to the output segments, each a list
# of samples once a clock period from the same instant. Only the output is
# fitted with the modes, because the input carries no transient. Returns the
# gains and the output fit's residual rms.
proc measure::segment_gains {inputs outputs stride period harmonics {modes {}}} {
    if {[llength $inputs] != [llength $outputs]} {
        error "[llength $inputs] input segments and [llength $outputs] output segments"
    }
    foreach input $inputs output $outputs {
        if {[llength $input] != [llength $output]} {
            error "input and output segments hold different sample counts"
        }
    }
    set inputFit [segment_fit $inputs $stride $period $harmonics]
    set outputFit [segment_fit $outputs $stride $period $harmonics $modes]
    set gains {}
    foreach harmonic $harmonics in [dict get $inputFit amplitude] out [dict get $outputFit amplitude] {
        if {$in <= 1e-9} {
            error "no input tone at harmonic $harmonic"
        }
        lappend gains [expr {20.0 * log10($out / $in)}]
    }
    dict create gain $gains rms [dict get $outputFit rms]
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

package require Tcl 8.6
package provide response 1.0

namespace eval response {}

# IMPULSE RESPONSE
# From the output of a run with one period of vin raised by height and of a
# run at rest from the same start, so that offsets and start transients cancel.
proc response::impulse {kicked rest height} {
    if {[llength $kicked] != [llength $rest] || [llength $kicked] < 2} {
        error "runs of [llength $kicked] and [llength $rest] periods do not pair"
    }
    if {$height == 0} {
        error "zero impulse"
    }
    set taps {}
    foreach a $kicked b $rest {
        if {![string is double -strict $a] || ![string is double -strict $b]} {
            error "'$a' or '$b' is not a number"
        }
        lappend taps [expr {($a - $b) / $height}]
    }
    return $taps
}

# ONE FREQUENCY
# |sum x[n] exp(-j theta n)|, theta in radians a sample.
proc response::magnitude {samples theta} {
    set real 0.0
    set imag 0.0
    set n 0
    foreach sample $samples {
        set real [expr {$real + $sample * cos($theta * $n)}]
        set imag [expr {$imag - $sample * sin($theta * $n)}]
        incr n
    }
    expr {hypot($real, $imag)}
}

# GAIN IN DB
# |sum h[n] exp(-j w n)| at frequency, with the clock in the same unit.
proc response::gain_db {taps frequency clock} {
    set magnitude [magnitude $taps [expr {2.0 * acos(-1) * $frequency / $clock}]]
    if {$magnitude == 0} {
        error "no response at $frequency"
    }
    expr {20.0 * log10($magnitude)}
}

# -3 DB FREQUENCY
# Bisection against the DC gain between 1 Hz and a tenth of the clock.
proc response::f3db {taps clock} {
    set target [expr {[gain_db $taps 0.0 $clock] - 10.0 * log10(2.0)}]
    set low 1.0
    set high [expr {$clock / 10.0}]
    if {[gain_db $taps $low $clock] < $target || [gain_db $taps $high $clock] > $target} {
        error "no -3 dB point between 1 Hz and [expr {$clock / 10.0}] Hz"
    }
    for {set step 0} {$step < 40} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        if {[gain_db $taps $middle $clock] > $target} {
            set low $middle
        } else {
            set high $middle
        }
    }
    expr {sqrt($low * $high)}
}

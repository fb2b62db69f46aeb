package require Tcl 8.6
package provide biquad 1.0

namespace eval biquad {
    # cap_mim_m3_1 units of each capacitor, the one place that sets them
    variable units {G 1 C 1 E 225 D 159 C1a 3 C1b 3 C1c 18 B 59}

    # The drawn array's wiring on x and bt (substrate, vcm, vout and vdd, less the couplings
    # into bb) shares v1's charge like 0.41 unit of C1c at tt, extracted. B is one unit short
    # of 20 C1b so that the drawn macro's k2 comes near 1/160.
    variable x_wiring 0.41
}

# COEFFICIENTS FROM UNIT COUNTS
# g = G/D, c = C/D, e = E/D and k2 = C1a C1b / ((C1a + C1b + C1c + Cx) B), Cx 0 unless given
proc biquad::coefficients {counts} {
    foreach name {G C E D C1a C1b C1c B} {
        if {![dict exists $counts $name] || ![string is double -strict [dict get $counts $name]]} {
            error "no count for $name"
        }
        set $name [dict get $counts $name]
    }
    set Cx [expr {[dict exists $counts Cx] ? [dict get $counts Cx] : 0.0}]
    dict create g [expr {double($G) / $D}] c [expr {double($C) / $D}] e [expr {double($E) / $D}] \
        k2 [expr {double($C1a) * $C1b / (($C1a + $C1b + $C1c + $Cx) * $B)}]
}

# COEFFICIENTS OF THE DRAWN MACRO
proc biquad::design {} {
    variable units
    variable x_wiring
    coefficients [dict merge $units [dict create Cx $x_wiring]]
}

# GAIN IN DB
# H(z) = g k2 z^-1 / (1 + (k2 c + k2 e - 2) z^-1 + (1 - k2 e) z^-2)
proc biquad::gain_db {coefficients frequency clock} {
    dict with coefficients {}
    set theta [expr {2.0 * acos(-1) * $frequency / $clock}]
    set a1 [expr {$k2 * $c + $k2 * $e - 2.0}]
    set a2 [expr {1.0 - $k2 * $e}]
    set real [expr {1.0 + $a1 * cos($theta) + $a2 * cos(2.0 * $theta)}]
    set imag [expr {-$a1 * sin($theta) - $a2 * sin(2.0 * $theta)}]
    expr {20.0 * log10($g * $k2 / hypot($real, $imag))}
}

# -3 DB FREQUENCY
# Bisection between 1 Hz and a tenth of the clock, against the DC gain.
proc biquad::f3db {coefficients clock} {
    set target [expr {[gain_db $coefficients 0.0 $clock] - 10.0 * log10(2.0)}]
    set low 1.0
    set high [expr {$clock / 10.0}]
    if {[gain_db $coefficients $high $clock] > $target} {
        error "no -3 dB point below [expr {$clock / 10.0}] Hz"
    }
    for {set step 0} {$step < 200} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        if {[gain_db $coefficients $middle $clock] > $target} {
            set low $middle
        } else {
            set high $middle
        }
    }
    expr {sqrt($low * $high)}
}

# NATURAL MODES
# The complex pole pair of H(z) as {radius angle}, the angle in radians a
# clock period, which is how a start transient rings and dies.
proc biquad::modes {coefficients} {
    dict with coefficients {}
    set a1 [expr {$k2 * $c + $k2 * $e - 2.0}]
    set a2 [expr {1.0 - $k2 * $e}]
    if {$a2 <= 0 || $a1 * $a1 >= 4.0 * $a2} {
        error "the poles are not a complex pair"
    }
    set radius [expr {sqrt($a2)}]
    list [list $radius [expr {acos(-$a1 / (2.0 * $radius))}]]
}

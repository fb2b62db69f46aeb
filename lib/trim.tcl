package require Tcl 8.6
package provide trim 1.0

namespace eval trim {
    namespace export headroom
}

# HEADROOM
# How far the end code on the side that the offset needs carries the output
# past zero, from the output offsets at codes 0, 32 and 63. That is the reach
# on that side less the offset, and holds for either sign of the trim slope.
proc trim::headroom {low middle high} {
    foreach value [list $low $middle $high] {
        if {![string is double -strict $value]} {
            error "'$value' is not a number"
        }
    }
    if {($low - $middle) * ($high - $middle) >= 0} {
        error "codes 0 and 63 do not lie on either side of code 32"
    }
    if {$middle >= 0} {
        return [expr {-min($low, $high)}]
    }
    return [expr {max($low, $high)}]
}

package require Tcl 8.6
package provide spectrum 1.0

source [file join [file dirname [info script]] response.tcl]

namespace eval spectrum {}

# ONE BIN
# Amplitude of the component at a whole number of cycles over the record.
proc spectrum::bin {samples cycles} {
    set count [llength $samples]
    expr {2.0 * [response::magnitude $samples [expr {2.0 * acos(-1) * $cycles / $count}]] / $count}
}

# HARMONICS
# The record must hold a whole number of cycles of the tone. Returns peak,
# hd2_db, hd3_db and thd_db (harmonics 2 to highest, against the tone).
proc spectrum::harmonics {samples cycles highest} {
    set count [llength $samples]
    if {$count < 4 * $cycles * $highest} {
        error "$count samples are too few for harmonic $highest of $cycles cycles"
    }
    foreach sample $samples {
        if {![string is double -strict $sample] || [string match -nocase *n* $sample]} {
            error "'$sample' is not a number"
        }
    }
    set mean [expr {[tcl::mathop::+ {*}$samples] / double($count)}]
    set samples [lmap sample $samples {expr {$sample - $mean}}]
    set peak [bin $samples $cycles]
    if {$peak < 1e-12} {
        error "no tone at $cycles cycles"
    }
    set power 0.0
    set result [dict create peak $peak]
    for {set order 2} {$order <= $highest} {incr order} {
        set level [bin $samples [expr {$order * $cycles}]]
        set power [expr {$power + $level ** 2}]
        if {$order <= 3} {
            dict set result hd${order}_db [expr {20.0 * log10(max($level, 1e-300) / $peak)}]
        }
    }
    dict set result thd_db [expr {10.0 * log10(max($power, 1e-300) / $peak ** 2)}]
    return $result
}

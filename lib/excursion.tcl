package require Tcl 8.6
package provide excursion 1.0

namespace eval excursion {
    namespace export figures
}

# EXCURSION AT REST
# vout's average over a whole period less its value where the ADC samples it,
# and the change of the sampled value from the period before, both in mV from
# values in V. A run that is not at rest shows as drift.
proc excursion::figures {mean sample previous} {
    foreach value [list $mean $sample $previous] {
        # Tcl reads nan and inf as doubles, so a finite value is asked for too
        if {![string is double -strict $value] || [catch {expr {abs($value) < 1e300}} finite] || !$finite} {
            error "'$value' is not a number"
        }
    }
    dict create excursion_mv [expr {($mean - $sample) * 1e3}] \
        drift_mv [expr {($sample - $previous) * 1e3}]
}

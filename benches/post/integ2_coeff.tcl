#!/usr/bin/env tclsh
# Post-processing of benches/integ2_coeff.sp: fits
# dvout = k2 (v1 - vcm) - leak (vout - vcm) + offset over every ramp.
source [file join [file dirname [info script]] .. .. lib measure.tcl]
source [file join [file dirname [info script]] .. .. lib biquad.tcl]

set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
if {![info exists env(SIGNOFF_VCM)]} {
    error "SIGNOFF_VCM is not set"
}
set vcm $env(SIGNOFF_VCM)
set nominal [dict get [biquad::coefficients $biquad::units] k2]

set rows {}
foreach ramp {1 2 3 4} {
    lassign [measure::read_columns [file join $folder ramp_$ramp.txt] 4] time vout - v1
    for {set n 0} {$n + 1 < [llength $vout]} {incr n} {
        set step [expr {[lindex $vout [expr {$n + 1}]] - [lindex $vout $n]}]
        lappend rows [list $step [expr {[lindex $v1 $n] - $vcm}] [expr {$vcm - [lindex $vout $n]}] 1.0]
    }
}
set fit [measure::linfit $rows]
lassign $fit k2 leak offset

puts "k2 = [format %.7g $k2]"
puts "leak = [format %.4g $leak]"
puts "offset_uv = [format %.4g [expr {$offset * 1e6}]]"
puts "fit_rms_uv = [format %.3f [expr {[measure::fit_rms $rows $fit] * 1e6}]]"
puts "error_pct = [format %.4f [expr {abs($k2 / $nominal - 1.0) * 100.0}]]"

#!/usr/bin/env tclsh
# Post-processing of benches/integ1_coeff.sp: fits
# dv1 = g (vin - vcm) - c (vout' - vcm) - e (vout' - vout) + offset over every run.
set root [file join [file dirname [info script]] .. ..]
source [file join $root lib measure.tcl]
source [file join $root lib biquad.tcl]

set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
if {![info exists env(SIGNOFF_VCM)]} {
    error "SIGNOFF_VCM is not set"
}
set vcm $env(SIGNOFF_VCM)
set design [biquad::coefficients $biquad::units]

set rows {}
foreach run {1 2 3 4} {
    lassign [measure::read_columns [file join $folder run_$run.txt] 6] - v1 - vout - vin
    if {[llength $v1] < 10} {
        error "run $run holds [llength $v1] samples"
    }
    for {set n 0} {$n + 1 < [llength $v1]} {incr n} {
        set next [expr {$n + 1}]
        set step [expr {[lindex $v1 $next] - [lindex $v1 $n]}]
        lappend rows [list $step \
            [expr {[lindex $vin $n] - $vcm}] \
            [expr {$vcm - [lindex $vout $next]}] \
            [expr {[lindex $vout $n] - [lindex $vout $next]}] \
            1.0]
    }
}
set fit [measure::linfit $rows]
lassign $fit g c e offset

puts "g = [format %.7g $g]"
puts "c = [format %.7g $c]"
puts "e = [format %.7g $e]"
puts "offset_uv = [format %.4g [expr {$offset * 1e6}]]"
puts "fit_rms_uv = [format %.3f [expr {[measure::fit_rms $rows $fit] * 1e6}]]"
foreach name {g c e} {
    set error [expr {([set $name] / [dict get $design $name] - 1.0) * 100.0}]
    puts "${name}_error_pct = [format %.4f $error]"
}

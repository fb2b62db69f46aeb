#!/usr/bin/env tclsh
set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
source [file join $here blocks.tcl]
source [file join $root lib measure.tcl]

foreach name {SIGNOFF_DIR SIGNOFF_VCM} {
    if {![info exists env($name)]} {
        error "$name is not set"
    }
}
set folder $env(SIGNOFF_DIR)
set vcm $env(SIGNOFF_VCM)
set before 50
set after 400

# TRANSISTOR STEP
# Samples at the end of p1 of each period, so sample k holds vout and v1 of
# the period before and the vin that G takes in this one. The step runs
# beside the block benches, because it holds the bench's whole length.
set deck [spice::deck benches/step_match.sp [file join $folder step]]
set step [spice::start $deck]

# BLOCK BENCHES AT THE CORNER
if {[catch {
    set fit [blocks::coefficients $folder $vcm]
    set parameters [blocks::parameters $folder $vcm $fit {}]
} message options]} {
    spice::stop $step
    return -options $options $message
}

spice::finish $step "periods = 450"
foreach name {vout vin v1} {
    set $name [lindex [measure::read_columns [file join $folder step step_$name.txt]] 1]
    if {[llength [set $name]] < $before + $after + 1} {
        error "step_$name.txt holds [llength [set $name]] samples, fewer than [expr {$before + $after + 1}]"
    }
}
set height [expr {[lindex $vin end] - [lindex $vin 0]}]
blocks::figure drift_pct [measure::drift_pct [lrange $vout 0 [expr {$before - 1}]] $height]
blocks::figure rise_400_pct [expr {([lindex $vout [expr {$before + $after - 1}]] - [lindex $vout 0]) / $height * 100.0}] %.3f

# MODEL FROM THE SAME START
# Period k of the model takes sample k's vin and ends at sample k + 1.
set image [model::compile $folder]
set periods [expr {$before + $after}]
set states [model::run $image $parameters [lrange $vin 0 [expr {$periods - 1}]] 32 \
    [list [lindex $v1 0] [lindex $vout 0]]]
set model [lmap state [lrange $states $before end] {lindex $state 1}]
set transistor [lrange $vout [expr {$before + 1}] $periods]
blocks::figure error_pct [model::step_error_pct $transistor $model $height]
blocks::figure rest_error_pct [model::step_error_pct [lrange $vout 1 $before] \
    [lmap state [lrange $states 0 [expr {$before - 1}]] {lindex $state 1}] $height]

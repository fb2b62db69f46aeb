#!/usr/bin/env tclsh
set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
source [file join $here blocks.tcl]
source [file join $root lib response.tcl]
source [file join $root lib trim.tcl]
source [file join $root trim trim.tcl]

foreach name {SIGNOFF_DIR SIGNOFF_VCM SIGNOFF_TEMP} {
    if {![info exists env($name)]} {
        error "$name is not set"
    }
}
set folder $env(SIGNOFF_DIR)
set vcm $env(SIGNOFF_VCM)
set corner $env(SIGNOFF_TEMP)
set temperatures {-40 27 85}
set clock 1e6

# BLOCK BENCHES
# Offsets and trim run at every temperature at the corner's own process and
# supply, so that only temperature moves between them.
set fit [blocks::coefficients $folder $vcm]
foreach temperature $temperatures {
    set files($temperature) [blocks::parameters $folder $vcm $fit $temperature]
}
if {![info exists files($corner)]} {
    error "the corner's temperature $corner C is not one of $temperatures"
}

# RESPONSE AT THE CORNER
set image [model::compile $folder]
set periods 12000
set height 0.1
set rest [model::run $image $files($corner) [lrepeat $periods $vcm]]
set kicked [model::run $image $files($corner) \
    [concat [expr {$vcm + $height}] [lrepeat [expr {$periods - 1}] $vcm]]]
set taps [response::impulse [lmap state $kicked {lindex $state 1}] \
    [lmap state $rest {lindex $state 1}] $height]
blocks::figure f3db_hz [response::f3db $taps $clock] %.3f
blocks::figure dc_gain_db [response::gain_db $taps 0.0 $clock] %.5f
blocks::figure atten_10k_db [expr {-[response::gain_db $taps 1e4 $clock]}] %.3f

# TRIM AT 27 C
set search [trimsearch::run [list model::device $image $files(27) $vcm]]
puts "trim search: code [dict get $search code] after [dict get $search steps] steps"
blocks::figure trim_code [dict get $search code] %d
blocks::figure offset_untrimmed_mv [dict get $search offset_before_mv]
blocks::figure offset_trimmed_mv [expr {abs([dict get $search offset_after_mv])}]
blocks::figure trim_headroom_mv [trim::headroom [dict get $search offset_low_mv] \
    [dict get $search offset_before_mv] [dict get $search offset_high_mv]]

# CODE HELD OVER TEMPERATURE
set code [dict get $search code]
set held {}
foreach temperature $temperatures {
    set text [model::device $image $files($temperature) $vcm $code 40 8]
    set offset [expr {[trimsearch::read_log $text $code 8] * 1e3}]
    blocks::figure held_[blocks::label $temperature]_mv $offset
    lappend held $offset
}
blocks::figure offset_held_mv [model::worst_offset $held]

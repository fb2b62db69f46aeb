#!/usr/bin/env tclsh
set root [file join [file dirname [info script]] .. ..]
source [file join $root lib measure.tcl]
source [file join $root lib biquad.tcl]

set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
set period 1000
set frequencies {1000.0 2000.0}

# The start carries what is left of the offset's and the start's ringing. It
# dies at the poles of the ideal equation, so they are fitted with the tones.
set design [biquad::design]
lassign [measure::tone_gains [file join $folder tones_source.txt] [file join $folder tones_vout.txt] \
    $period {1 2} [biquad::modes $design]] low high

puts "gain_1k_db = [format %.5f $low]"
puts "gain_2k_db = [format %.5f $high]"
puts "f3db_hz = [format %.2f [measure::f3db [lindex $frequencies 0] $low [lindex $frequencies 1] $high]]"

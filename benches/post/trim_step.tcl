#!/usr/bin/env tclsh
# Post-processing of benches/trim_step.sp: prints headroom_mv from the offsets
# that the deck printed at codes 0, 32 and 63.
set root [file join [file dirname [info script]] .. ..]
source [file join $root lib files.tcl]
source [file join $root lib logscan.tcl]
source [file join $root lib trim.tcl]

set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
set text [files::slurp [file join $folder run.log]]

set offsets [logscan::figures $text {offset_code0_mv offset_mid_mv offset_code63_mv}]
dict with offsets {}
puts "headroom_mv = [format %.4f [trim::headroom $offset_code0_mv $offset_mid_mv $offset_code63_mv]]"

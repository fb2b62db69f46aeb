#!/usr/bin/env tclsh
set root [file join [file dirname [info script]] .. ..]
source [file join $root lib files.tcl]
source [file join $root lib logscan.tcl]
source [file join $root lib excursion.tcl]

set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
set text [files::slurp [file join $folder run.log]]

set read [logscan::figures $text {vout_mean vout_sample vout_previous}]
set figures [excursion::figures [dict get $read vout_mean] [dict get $read vout_sample] [dict get $read vout_previous]]
dict for {name value} $figures {
    puts "$name = [format %.4f $value]"
}

#!/usr/bin/env tclsh
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib model.tcl]

if {[llength $argv] != 2} {
    puts stderr "usage: model_offset_codes.tcl FOLDER CORNERS"
    exit 2
}
lassign $argv folder corners
set vcm 0.9
set image [model::compile $folder]
set table [file join $folder offsets.txt]
set channel [open $table w]
puts $channel "corner temperature code offset_mv"
foreach corner $corners {
    foreach temperature {m40 27 85} {
        set parameters [file join $folder $corner spec model $corner model_$temperature.params]
        if {![file readable $parameters]} {
            error "no parameter file $parameters"
        }
        set offsets {}
        for {set code 0} {$code < 64} {incr code} {
            set text [model::device $image $parameters $vcm $code 40 1]
            if {![regexp -line {^period 1 (\S+)$} $text - vout]} {
                error "no period in the device log of code $code"
            }
            set offset [expr {($vout - $vcm) * 1e3}]
            puts $channel [format "%s %s %d %.4f" $corner $temperature $code $offset]
            lappend offsets $offset
        }
        set steps {}
        for {set code 1} {$code < 64} {incr code} {
            lappend steps [expr {[lindex $offsets [expr {$code - 1}]] - [lindex $offsets $code]}]
        }
        puts [format "%-8s %4s C  code 0 %+7.3f mV  code 32 %+7.3f mV  code 63 %+7.3f mV  step %.3f to %.3f mV" \
            $corner [string map {m -} $temperature] [lindex $offsets 0] [lindex $offsets 32] \
            [lindex $offsets 63] [tcl::mathfunc::min {*}$steps] [tcl::mathfunc::max {*}$steps]]
    }
}
close $channel
puts "table in $table"

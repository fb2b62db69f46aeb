#!/usr/bin/env tclsh
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib model.tcl]
source [file join $root lib spectrum.tcl]
source [file join $root lib files.tcl]

if {[llength $argv] != 2} {
    puts stderr "usage: model_spectrum.tcl FOLDER CORNERS"
    exit 2
}
lassign $argv folder corners
set vcm 0.9
set amplitude 0.4
set settle 20000
set periods 65536
set tones {13 61}
# OTA2's virtual ground carries B, C1b and the wiring on S2
set load2 1.05

# OTA2 GAIN OVER THE SWING
# The ota2_gain run prints each output level and then the gain there.
proc swing_lines {log} {
    set text [files::slurp $log]
    set levels [regexp -all -inline -line {^level = (\S+)$} $text]
    set gains [regexp -all -inline -line {^gain_db = (\S+)$} $text]
    if {[llength $levels] != [llength $gains] || [llength $levels] < 4} {
        error "$log: expected pairs of level and gain_db"
    }
    set lines {}
    foreach {- level} $levels {- gain} $gains {
        if {![string is double -strict $level] || ![string is double -strict $gain]} {
            error "$log: '$level' or '$gain' is not a number"
        }
        lappend lines [format "swing2 %.6f %.4f" $level $gain]
    }
    return $lines
}

proc with_swing {source target lines} {
    set text [files::slurp $source]
    if {![regsub -line {^end$} $text "[join $lines \n]\nend" text]} {
        error "$source has no end line"
    }
    set channel [open $target w]
    puts -nonewline $channel $text
    close $channel
    return $target
}

set image [model::compile $folder]
set table [open [file join $folder spectrum.txt] w]
puts $table "corner tone_hz swing vout_peak_v hd2_db hd3_db thd_db"
foreach corner $corners {
    set label [dict get $model::corner_labels $corner]
    set parameters [file join $folder .. model-codes $corner spec model $corner model_$label.params]
    if {![file readable $parameters]} {
        error "no parameter file $parameters; run make model-offset-codes first"
    }
    set lines [concat [swing_lines [file join $folder ota2_$corner spec ota2_gain $corner run.log]] \
        [list "load2 $load2"]]
    set swung [with_swing $parameters [file join $folder ${corner}_swing.params] $lines]
    foreach cycles $tones {
        set vins {}
        for {set n 0} {$n < $settle + $periods} {incr n} {
            lappend vins [expr {$vcm + $amplitude * sin(2 * acos(-1) * $cycles * $n / $periods)}]
        }
        foreach {swing path} [list flat $parameters ota2 $swung] {
            set states [model::run $image $path $vins]
            set vout [lmap state [lrange $states $settle end] {lindex $state 1}]
            set figures [spectrum::harmonics $vout $cycles 5]
            set tone [expr {1e6 * $cycles / $periods}]
            puts $table [format "%s %.2f %s %.4f %.1f %.1f %.1f" $corner $tone $swing \
                [dict get $figures peak] [dict get $figures hd2_db] [dict get $figures hd3_db] \
                [dict get $figures thd_db]]
        }
    }
}
close $table
puts [files::slurp [file join $folder spectrum.txt]]

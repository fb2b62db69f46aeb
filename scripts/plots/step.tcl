#!/usr/bin/env tclsh
# tclsh scripts/plots/step.tcl RUN PNG: the transistor step of step_match at tt against the
# model, run again from the same start with the parameters that the bench wrote.
source [file join [file dirname [info script]] plot.tcl]
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root lib model.tcl]
source [file join $root lib measure.tcl]

lassign $argv run png
set folder [file join $run spec step_match tt]
set before 50
set after 400

# TRANSISTOR STEP
foreach name {vout vin v1} {
    set path [file join $folder step step_$name.txt]
    if {![file readable $path]} {
        error "no step_match run at tt: $path"
    }
    set $name [lindex [measure::read_columns $path] 1]
}
set parameters [glob -nocomplain -directory $folder model_*.params]
if {[llength $parameters] != 1} {
    error "expected one model parameter file in $folder, found [llength $parameters]"
}

# MODEL FROM THE SAME START
set work [file normalize [file join $plot::folder step]]
file mkdir $work
set image [model::compile $work]
set periods [expr {$before + $after}]
set states [model::run $image [lindex $parameters 0] [lrange $vin 0 [expr {$periods - 1}]] 32 \
    [list [lindex $v1 0] [lindex $vout 0]]]

set rows {}
for {set period 1} {$period <= $periods} {incr period} {
    set transistor [lindex $vout $period]
    set model [lindex $states [expr {$period - 1}] 1]
    lappend rows [list [expr {$period - $before}] $transistor $model [expr {($transistor - $model) * 1e3}]]
}
set data [plot::write_data step.dat $rows]

plot::gnuplot $png [string map [list @DATA@ $data] {
set xlabel "clock period after the step"
set ylabel "vout (V)"
set y2label "transistors less model (mV)"
set y2range [-4:4]
set ytics nomirror
set y2tics
set grid xtics ytics
set key bottom right
plot "@DATA@" using 1:2 with lines linewidth 3 title "transistors, integ2 extracted", \
     "" using 1:3 with lines linewidth 1 title "model", \
     "" using 1:4 axes x1y2 with lines dashtype 2 title "difference (right axis)"
}]

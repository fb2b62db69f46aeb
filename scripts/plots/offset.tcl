#!/usr/bin/env tclsh
# tclsh scripts/plots/offset.tcl RUN PNG: the model's output offset of every mismatch sample at
# 27 C before trim (code 32) and after it, from the model runs of each corner.
source [file join [file dirname [info script]] plot.tcl]

lassign $argv run png
set corners {tt ss_cold ff_hot}

set rows {}
set position 0
foreach corner $corners {
    set logs [lsort -dictionary [glob -nocomplain -directory [file join $run spec model] \
        ${corner}_sample_*/command.log]]
    if {![llength $logs]} {
        error "no model runs at $corner under $run"
    }
    set index 0
    foreach log $logs {
        set figures [plot::figures [files::slurp $log] {offset_untrimmed_mv held_27_mv}]
        set x [expr {$position + 0.6 * ($index + 0.5) / [llength $logs] - 0.3}]
        lappend rows [list $x [dict get $figures offset_untrimmed_mv] [dict get $figures held_27_mv]]
        incr index
    }
    incr position
}
set data [plot::write_data offset.dat $rows]
set values [concat {*}[lmap row $rows {lrange $row 1 2}]]
set low [expr {min(-1.5, [tcl::mathfunc::min {*}$values]) - 0.5}]
set high [expr {max(1.5, [tcl::mathfunc::max {*}$values]) + 0.5}]

plot::gnuplot $png [string map [list @DATA@ $data @LOW@ $low @HIGH@ $high] {
set xrange [-0.5:2.5]
set xtics ("tt" 0, "ss_cold" 1, "ff_hot" 2)
set ylabel "output offset at 27 C (mV)"
set grid ytics
set key below
set yrange [@LOW@:@HIGH@]
set arrow from graph 0, first 1 to graph 1, first 1 nohead dashtype 2
set arrow from graph 0, first -1 to graph 1, first -1 nohead dashtype 2
set label "trimmed limit +-1 mV" at graph 0.02, first 1.25
plot "@DATA@" using 1:2 with points pointtype 6 pointsize 1.2 title "before trim (code 32)", \
     "" using 1:3 with points pointtype 7 pointsize 1.0 title "after trim (kept code)"
}]

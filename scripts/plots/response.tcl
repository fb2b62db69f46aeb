#!/usr/bin/env tclsh
# tclsh scripts/plots/response.tcl RUN PNG: the model's magnitude response at each corner, from
# the parameters of the first mismatch sample of each corner's model run, with the transistor
# tr_sweep points at tt.
source [file join [file dirname [info script]] plot.tcl]
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root lib model.tcl]
source [file join $root lib response.tcl]

lassign $argv run png
set corners $model::corner_labels
set clock 1e6
set vcm 0.9
set periods 12000
set height 0.1

# FREQUENCIES
set frequencies {}
for {set step 0} {$step <= 120} {incr step} {
    lappend frequencies [expr {100.0 * 10 ** ($step / 60.0)}]
}

# MODEL AT EACH CORNER
set work [file normalize [file join $plot::folder response]]
file mkdir $work
set image [model::compile $work]
set columns [list $frequencies]
foreach {corner label} $corners {
    set parameters [file join $run spec model ${corner}_sample_1 model_$label.params]
    if {![file readable $parameters]} {
        error "no model parameters at $corner: $parameters"
    }
    set rest [model::run $image $parameters [lrepeat $periods $vcm]]
    set kicked [model::run $image $parameters \
        [concat [expr {$vcm + $height}] [lrepeat [expr {$periods - 1}] $vcm]]]
    set taps [response::impulse [lmap state $kicked {lindex $state 1}] \
        [lmap state $rest {lindex $state 1}] $height]
    lappend columns [lmap frequency $frequencies {response::gain_db $taps $frequency $clock}]
}
set rows {}
foreach frequency [lindex $columns 0] tt [lindex $columns 1] ss [lindex $columns 2] ff [lindex $columns 3] {
    lappend rows [list $frequency $tt $ss $ff]
}
set data [plot::write_data response.dat $rows]

# TRANSISTOR POINTS AT TT
set log [file join $run spec tr_sweep tt command.log]
if {![file readable $log]} {
    error "no tr_sweep run at tt: $log"
}
set figures [plot::figures [files::slurp $log] {gain_1k_db gain_2k_db f3db_hz}]
set points [plot::write_data response_tt.dat [list \
    [list 1000 [dict get $figures gain_1k_db]] \
    [list 2000 [dict get $figures gain_2k_db]] \
    [list [dict get $figures f3db_hz] [expr {-10 * log10(2)}]]]]

plot::gnuplot $png [string map [list @DATA@ $data @POINTS@ $points] {
set logscale x
set xrange [100:10000]
set yrange [-45:3]
set xlabel "frequency (Hz)"
set ylabel "gain (dB)"
set grid xtics ytics mxtics
set key bottom left
set arrow from 980, graph 0 to 980, graph 1 nohead dashtype 3
set arrow from 1020, graph 0 to 1020, graph 1 nohead dashtype 3
plot "@DATA@" using 1:2 with lines linewidth 2 title "model, tt", \
     "" using 1:3 with lines title "model, ss_cold", \
     "" using 1:4 with lines title "model, ff_hot", \
     "@POINTS@" using 1:2 with points pointtype 7 pointsize 1.2 title "transistors at tt (tr_sweep: 1 kHz, 2 kHz, -3 dB)"
}]

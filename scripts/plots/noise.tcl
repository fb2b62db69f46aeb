#!/usr/bin/env tclsh
# tclsh scripts/plots/noise.tcl RUN PNG: the noise estimate by source at each corner, from the
# post.log of each corner's noise run in the signoff run folder RUN.
source [file join [file dirname [info script]] plot.tcl]

lassign $argv run png
set sources {ota1_uv ota2_uv ktc_input_uv ktc_split_uv inband_uv}

set rows {}
foreach corner {tt ss_cold ff_hot} {
    set log [file join $run spec noise $corner post.log]
    if {![file readable $log]} {
        error "no noise run at $corner: $log"
    }
    set figures [plot::figures [files::slurp $log] $sources]
    set row [list $corner]
    foreach name $sources {
        lappend row [dict get $figures $name]
    }
    lappend rows $row
}

set data [plot::write_data noise.dat $rows]
plot::gnuplot $png [string map [list @DATA@ $data] {
set style data histograms
set style histogram clustered gap 1
set style fill solid 0.8 border -1
set ylabel "in-band output noise (uV rms)"
set key top right
set yrange [0:100]
set arrow from graph 0, first 50 to graph 1, first 50 nohead dashtype 2
set label "50 uV stretch goal" at graph 0.02, first 52
set grid ytics
plot "@DATA@" using 2:xtic(1) title "OTA1", \
     "" using 3 title "OTA2", \
     "" using 4 title "kT/C of G and C", \
     "" using 5 title "kT/C of C1b", \
     "" using 6 title "total (root sum of squares)"
}]

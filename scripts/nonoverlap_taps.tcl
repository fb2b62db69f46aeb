#!/usr/bin/env tclsh
# Block benches drive the generator's own phase drivers from a delay line
# with most of its cells replaced by pulses, because the 33-cell line holds
# most of a period's simulation time. Every tap keeps its own cell and the
# next one, so that it carries its own load and edges, and the first cells
# stay, so that a bench can time one cell at its own corner. The pulses are
# timed by the control script written beside the netlist. The macro's top
# level is copied with this generator in place of its own.

source [file join [file dirname [file dirname [file normalize [info script]]]] lib files.tcl]

namespace eval taps {
    variable proxy 4    ;# the line's first cells, which time one cell
    variable around 1   ;# cells kept after a tap, so that it carries its next cell
}

# GENERATOR NETLIST

proc taps::instances {text name} {
    regsub -all {\n\+} $text { } text
    if {![regexp -nocase "\\.subckt\\s+$name\\s+(\[^\\n\]*)\\n(.*?)\\n\\.ends" $text -> ports body]} {
        error "no $name subcircuit"
    }
    set lines {}
    foreach line [split $body \n] {
        if {[string trim $line] ne "" && [string index [string trim $line] 0] ne "*"} {
            lappend lines [string trim $line]
        }
    }
    list $ports $lines
}

# LINE
# Follows the line from clk, one cell at a time. Returns the line's nets in
# order, so that a net's position is its count of cells from clk.
proc taps::chain {cells} {
    set inputs [dict create]
    foreach line $cells {
        set words [regexp -all -inline {\S+} $line]
        set input [lindex $words 1]
        if {[dict exists $inputs $input]} {
            error "two line cells take $input"
        }
        dict set inputs $input [list [lindex $words 0] [lindex $words end-1]]
    }
    set nets {clk}
    set order {}
    while {[dict exists $inputs [lindex $nets end]]} {
        lassign [dict get $inputs [lindex $nets end]] name output
        if {$output in $nets} {
            error "the line loops at $output"
        }
        lappend order $name
        lappend nets $output
    }
    if {[llength $order] != [llength $cells]} {
        error "[expr {[llength $cells] - [llength $order]}] line cells are not on the line from clk"
    }
    list $nets $order
}

proc taps::plan {generatorText} {
    variable proxy
    variable around
    lassign [instances $generatorText nonoverlap] ports lines
    set cells {}
    set drivers {}
    set wires [dict create]
    foreach line $lines {
        set name [lindex $line 0]
        if {[regexp -nocase {^xdelay} $name]} {
            lappend cells $line
        } elseif {[regexp -nocase {^x} $name]} {
            lappend drivers $line
        } elseif {[regexp -nocase {^cwire_(\S+)$} $name -> net]} {
            dict set wires $net $line
        } else {
            error "cannot place line \"$line\""
        }
    }
    lassign [chain $cells] nets order
    set length [llength $order]
    if {$length < $proxy} {
        error "a line of $length cells is shorter than the $proxy that time a cell"
    }

    # TAPS AND KEPT CELLS
    set taps {}
    foreach line $drivers {
        foreach net [lrange [regexp -all -inline {\S+} $line] 1 end-1] {
            set position [lsearch -exact $nets $net]
            if {$position > $proxy && $position ni $taps} {
                lappend taps $position
            }
        }
    }
    if {[llength $taps] == 0} {
        error "the drivers take no tap beyond the first $proxy cells"
    }
    set kept {}
    for {set position 1} {$position <= $proxy} {incr position} {
        lappend kept $position
    }
    foreach tap $taps {
        for {set position $tap} {$position <= min($tap + $around, $length)} {incr position} {
            if {$position ni $kept} {
                lappend kept $position
            }
        }
    }
    set kept [lsort -integer $kept]

    # RUNS OF KEPT CELLS
    # Each run after the first is fed by a pulse at the net ahead of it.
    set runs {}
    foreach position $kept {
        if {[llength $runs] > 0 && $position == [lindex $runs end end] + 1} {
            lset runs end [concat [lindex $runs end] $position]
        } else {
            lappend runs [list $position]
        }
    }
    set pulses [lmap run [lrange $runs 1 end] {expr {[lindex $run 0] - 1}}]
    dict create ports $ports nets $nets order $order cells $cells drivers $drivers wires $wires \
        kept $kept runs $runs pulses $pulses
}

# NETLIST

proc taps::netlist {plan} {
    set nets [dict get $plan nets]
    set pulses [dict get $plan pulses]
    set lines {}
    foreach index $pulses {
        lappend lines ".param tap${index}_delay=[expr {$index * 0.5}]n tap${index}_rise=0.2n\
tap${index}_fall=0.2n tap${index}_width=500n"
    }
    lappend lines ".subckt nonoverlap_taps [dict get $plan ports]"
    foreach position [dict get $plan kept] {
        set name [lindex [dict get $plan order] [expr {$position - 1}]]
        lappend lines [lsearch -inline -regexp [dict get $plan cells] "^$name\\s"]
    }
    foreach index $pulses {
        set net [lindex $nets $index]
        lappend lines "vtap$index tap$index vss pulse(0 {vdd} {tap${index}_delay} {tap${index}_rise}\
{tap${index}_fall} {tap${index}_width} 1u)"
        lappend lines "rtap$index tap$index $net 1k"
    }
    lappend lines {*}[dict get $plan drivers]
    dict for {net line} [dict get $plan wires] {
        set position [lsearch -exact $nets $net]
        if {$position < 0 || $position in [dict get $plan kept] || $position in $pulses} {
            lappend lines $line
        }
    }
    lappend lines ".ends"
    return $lines
}

# CONTROL SCRIPT
# One short run times a cell from the first run's last two nets, and one
# more run for each later run places its pulse from the run before, because
# the heavy tap nets slow the cells after them. Every run measures the first
# period, whose times are small enough to keep their digits in a variable.
proc taps::control {plan} {
    set nets [dict get $plan nets]
    set runs [dict get $plan runs]
    set lines {"*ng_script"}
    lappend lines "" "* CELL DELAY" \
        "* The calling deck names its nonoverlap_taps instance in tapgen."
    set proxy [lindex $runs 0]
    set first [lindex $proxy end-2]
    set second [lindex $proxy end-1]
    set firstNet [lindex $nets $first]
    set secondNet [lindex $nets $second]
    lappend lines "set tap_$firstNet = {\$tapgen}.$firstNet" "set tap_$secondNet = {\$tapgen}.$secondNet" \
        "save v(\$tap_$firstNet) v(\$tap_$secondNet) v(vdd)" \
        "tran 10n [stop $second]" \
        "let supply = v(vdd)\[0\]" \
        "let level = 0.1 * supply" \
        "set tap_low = \"\$&level\"" \
        "let level = 0.9 * supply" \
        "set tap_high = \"\$&level\"" \
        "let level = 0.5 * supply" \
        "set tap_middle = \"\$&level\""
    foreach net [list $firstNet $secondNet] {
        lappend lines "meas tran ${net}_rise when v(\$tap_$net)=\$tap_middle rise=1" \
            "meas tran ${net}_fall when v(\$tap_$net)=\$tap_middle fall=1"
    }
    lappend lines \
        "meas tran edge_rise trig v(\$tap_$secondNet) val=\$tap_low rise=1 targ v(\$tap_$secondNet) val=\$tap_high rise=1" \
        "meas tran edge_fall trig v(\$tap_$secondNet) val=\$tap_high fall=1 targ v(\$tap_$secondNet) val=\$tap_low fall=1" \
        "" "* 10 to 90% of a linear ramp is 0.8 of it" \
        "let cell_rise = ${secondNet}_rise - ${firstNet}_rise" \
        "let cell_fall = ${secondNet}_fall - ${firstNet}_fall" \
        "let ramp_rise = edge_rise / 0.8" \
        "let ramp_fall = edge_fall / 0.8" \
        "let cell_rise_ns = cell_rise * 1e9" \
        "let cell_fall_ns = cell_fall * 1e9" \
        "print cell_rise_ns cell_fall_ns" \
        "set tap_cell_rise = \"\$&cell_rise\"" \
        "set tap_cell_fall = \"\$&cell_fall\"" \
        "set tap_ramp_rise = \"\$&ramp_rise\"" \
        "set tap_ramp_fall = \"\$&ramp_fall\"" \
        "set tap_anchor_rise = \"\$&${secondNet}_rise\"" \
        "set tap_anchor_fall = \"\$&${secondNet}_fall\""
    set anchor $second
    foreach run [lrange $runs 1 end] index [dict get $plan pulses] {
        set cells [expr {$index - $anchor}]
        lappend lines "" "* PULSE AT [string toupper [lindex $nets $index]], $cells CELLS AFTER [string toupper [lindex $nets $anchor]]" \
            "let delay$index = \$tap_anchor_rise + $cells * \$tap_cell_rise - \$tap_ramp_rise / 2" \
            "let width$index = \$tap_anchor_fall + $cells * \$tap_cell_fall - \$tap_ramp_fall / 2 - delay$index - \$tap_ramp_rise" \
            "alterparam tap${index}_delay = \$&delay$index" \
            "alterparam tap${index}_width = \$&width$index" \
            "alterparam tap${index}_rise = \$tap_ramp_rise" \
            "alterparam tap${index}_fall = \$tap_ramp_fall" \
            "reset"
        if {$run ne [lindex $runs end]} {
            set anchor [anchor $run]
            set net [lindex $nets $anchor]
            lappend lines "" "* TIMES AT [string toupper $net]" \
                "set tap_$net = {\$tapgen}.$net" "save v(\$tap_$net)" \
                "tran 10n [stop $anchor]" \
                "meas tran ${net}_rise when v(\$tap_$net)=\$tap_middle rise=1" \
                "meas tran ${net}_fall when v(\$tap_$net)=\$tap_middle fall=1" \
                "set tap_anchor_rise = \"\$&${net}_rise\"" \
                "set tap_anchor_fall = \"\$&${net}_fall\""
        }
    }
    lappend lines "" "* The calling deck's own vectors go back to the constants." "setplot const"
    return $lines
}

# The last net of a run that carries a kept cell, or a lone cell's own
proc taps::anchor {run} {
    lindex $run [expr {[llength $run] > 1 ? "end-1" : "end"}]
}

# A run that reaches the falling edge at a net, at up to 2 ns a cell
proc taps::stop {position} {
    format %.3gu [expr {0.52 + 0.002 * $position}]
}

proc taps::top {text} {
    lassign [instances $text {\S+}] ports lines
    regexp -nocase {\.subckt\s+(\S+)} $text -> name
    set result [list ".subckt ${name}_taps $ports"]
    set found 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {[regexp -nocase {^x} [lindex $words 0]] && [string tolower [lindex $words end]] eq "nonoverlap"} {
            set line [join [lreplace $words end end nonoverlap_taps]]
            incr found
        }
        lappend result $line
    }
    if {$found != 1} {
        error "the top level places the generator $found times"
    }
    lappend result ".ends"
    return $result
}

proc taps::translate {generatorText topText {origins {}}} {
    set header "Generated by scripts/nonoverlap_taps.tcl"
    if {$origins ne ""} {
        append header " from [join $origins { and }]"
    }
    append header ". Do not edit."
    set plan [plan $generatorText]
    set netlist [concat [list "* $header"] [netlist $plan] [top $topText]]
    set control [control $plan]
    set control [linsert $control 1 "* $header"]
    list "[join $netlist \n]\n" "[join $control \n]\n"
}

proc taps::main {arguments} {
    if {[llength $arguments] != 4} {
        error "usage: nonoverlap_taps.tcl GENERATOR.spice TOP.spice NETLIST.spice CONTROL.ngspice"
    }
    lassign $arguments generator top netlistPath controlPath
    lassign [translate [files::slurp $generator] [files::slurp $top] [list $generator $top]] netlist control
    foreach path [list $netlistPath $controlPath] text [list $netlist $control] {
        set channel [open $path w]
        puts -nonewline $channel $text
        close $channel
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {taps::main $::argv} message]} {
        puts stderr "nonoverlap_taps: $message"
        exit 1
    }
}

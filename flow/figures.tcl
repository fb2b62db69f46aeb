set root [lindex $argv 0]
set work [lindex $argv 1]
source [file join $root lib flowreport.tcl]
source [file join $root lib files.tcl]

set results [file join $work results sky130hd nonoverlap base]
set reports [file join $work reports sky130hd nonoverlap base]
set line_master sky130_fd_sc_hd__clkdlybuf4s50_1

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

proc read_file {path} {
    if {![file readable $path]} {
        fail "missing $path"
    }
    files::slurp $path
}

# Every message of the timing and check runs is expected, so a warning fails.
proc checked_log {path} {
    set text [read_file $path]
    if {[regexp -line {^.*(WARNING|ERROR|Warning|Error).*$} $text line]} {
        fail "[file tail $path]: $line"
    }
    return $text
}

# ROUTING
if {[catch {
    set drc [flowreport::drc_count [read_file [file join $reports 5_route_drc.rpt]]]
    set checks [checked_log [file join $work routed.log]]
    set antennas [flowreport::antenna_count $checks]
    set unrouted [flowreport::unrouted_count $checks]
} message]} {
    fail $message
}

# TIMING
# Each run must report a data check on every phase of the family that ends at its edge.
set endpoints [dict create fall {p1 p1b p1e p1eb} rise {p2 p2b p2e p2eb}]
set figures {}
foreach corner {slow fast} {
    set worst {}
    foreach edge {fall rise} {
        set log [file join $work timing_${corner}_$edge.log]
        set text [checked_log $log]
        if {[catch {flowreport::worst_slack $text} slack]} {
            fail "[file tail $log]: $slack"
        }
        set expected {}
        foreach phase [dict get $endpoints $edge] {
            lappend expected drive_$phase/[expr {[string match *b $phase] ? "Y" : "X"}]
        }
        set found [dict keys [flowreport::slacks $text setup]]
        if {[lsort $found] ne [lsort $expected]} {
            fail "[file tail $log]: checks end at '$found', not at '$expected'"
        }
        lappend figures slack_${corner}_${edge}_ns $slack
        if {$worst eq "" || $slack < $worst} {
            set worst $slack
        }
    }
    lappend figures slack_${corner}_ns $worst
}

# CELLS
# Every RTL instance must reach the routed netlist with its name and master, and the flow may
# add no logic cell.
set rtl [read_file [file join $root rtl nonoverlap.sv]]
set routed [read_file [file join $results 6_final.v]]
if {[catch {flowreport::line_cells $rtl $routed $line_master} cells]} {
    fail $cells
}
lassign $cells kept expected added
set source [flowreport::instances $rtl]
set final [flowreport::instances $routed]
dict for {name master} $source {
    if {![dict exists $final $name]} {
        fail "instance $name ($master) is missing from the routed netlist"
    }
    if {[dict get $final $name] ne $master} {
        fail "instance $name ($master) became [dict get $final $name]"
    }
}
if {[llength $added] > 0} {
    fail "the flow added cells: $added"
}

# FIGURES
puts "drc_violations = $drc"
puts "antenna_violations = $antennas"
puts "unrouted_nets = $unrouted"
puts "violations = [expr {$drc + $antennas + $unrouted}]"
foreach {figure value} $figures {
    puts "$figure = $value"
}
puts "line_cells_kept = $kept"
puts "line_cells_expected = $expected"

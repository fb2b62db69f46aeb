package require Tcl 8.6
package provide flowreport 1.0

namespace eval flowreport {
    namespace export slacks worst_slack drc_count antenna_count unrouted_count instances line_cells
}

proc flowreport::number {value what} {
    if {![string is double -strict $value]} {
        error "$what '$value' is not a number"
    }
    return $value
}

# TIMING
# The endpoints and slacks of one section of a timing log, which starts at the line
# '== NAME' and ends at the next '== ' line. A table of report_checks -format end is read row
# by row, and any other line but its headings fails. "No paths found." gives an empty list.
proc flowreport::slacks {text section} {
    set lines [split $text \n]
    set start [lsearch -exact $lines "== $section"]
    if {$start < 0} {
        error "no $section section in the timing report"
    }
    set rows {}
    set closed 0
    set empty 0
    foreach line [lrange $lines [expr {$start + 1}] end] {
        set line [string trimright $line]
        if {[string match "== *" $line]} {
            set closed 1
            break
        }
        if {$line eq "" || [regexp {^-+$} $line]
                || [regexp {^(max_delay/setup|min_delay/hold) group \S+$} $line]
                || [regexp {^\s+Required\s+Actual$} $line]
                || [regexp {^Endpoint\s+Delay\s+Delay\s+Slack$} $line]} {
            continue
        }
        if {$line eq "No paths found."} {
            set empty 1
            continue
        }
        if {![regexp {^(\S+) \(\S+\)\s+(\S+)\s+(\S+)\s+(\S+) \((MET|VIOLATED)\)$} $line - \
                endpoint required actual slack state]} {
            error "unexpected line in the $section section: $line"
        }
        number $required "required time of $endpoint"
        number $actual "arrival time of $endpoint"
        number $slack "slack of $endpoint"
        if {($slack < 0) != ($state eq "VIOLATED")} {
            error "slack $slack of $endpoint disagrees with $state"
        }
        lappend rows $endpoint $slack
    }
    if {!$closed} {
        error "the $section section of the timing report ends early"
    }
    if {$empty && [llength $rows] > 0} {
        error "the $section section holds both paths and 'No paths found.'"
    }
    if {!$empty && [llength $rows] == 0} {
        error "the $section section holds no table"
    }
    return $rows
}

# Worst slack of the setup and hold sections together. The setup section holds the data
# checks, so it must have paths.
proc flowreport::worst_slack {text} {
    set setup [slacks $text setup]
    set hold [slacks $text hold]
    if {[llength $setup] == 0} {
        error "no setup checks in the timing report"
    }
    set worst {}
    foreach {endpoint slack} [concat $setup $hold] {
        if {$worst eq "" || $slack < $worst} {
            set worst $slack
        }
    }
    return $worst
}

# ROUTING
# Violations in the detailed router's DRC report. An empty report is clean, but a report with
# text and no violation heading is not read as zero.
proc flowreport::drc_count {text} {
    set count [regexp -all -line {^\s*violation type:} $text]
    if {$count == 0 && [string trim $text] ne ""} {
        error "DRC report holds no violation headings"
    }
    return $count
}

# Nets and pins over the antenna rule, from the log of check_antennas.
proc flowreport::antenna_count {text} {
    if {![regexp -line {Found (\S+) net violations\.} $text - nets]} {
        error "no antenna summary in the log"
    }
    return [number $nets "antenna net count"]
}

proc flowreport::unrouted_count {text} {
    set found [regexp -all -inline -line {^unrouted_nets = (\S+)$} $text]
    if {[llength $found] != 2} {
        error "no single unrouted net count in the log"
    }
    set count [number [lindex $found 1] "unrouted net count"]
    if {![string is integer -strict $count]} {
        error "unrouted net count '$count' is not a whole number"
    }
    return $count
}

# CELLS
# Instance name to master for every kit cell instance of a netlist, the RTL or the flow's
# Verilog. An escaped name loses its backslash.
proc flowreport::instances {text} {
    set cells [dict create]
    foreach {- master name} [regexp -all -inline -line \
            {^\s*(sky130_fd_sc_hd__\w+)\s+\\?(\S+)\s*\(} $text] {
        if {[dict exists $cells $name]} {
            error "instance $name appears twice"
        }
        dict set cells $name $master
    }
    return $cells
}

# Line cells of the RTL (instances of MASTER) kept in the routed netlist under the same name
# and master, and the instances that the flow added. Returns kept, expected and added.
proc flowreport::line_cells {rtl routed master} {
    set source [instances $rtl]
    set result [instances $routed]
    set expected 0
    set kept 0
    dict for {name cell} $source {
        if {$cell ne $master} {
            continue
        }
        incr expected
        if {[dict exists $result $name] && [dict get $result $name] eq $master} {
            incr kept
        }
    }
    if {$expected == 0} {
        error "the RTL holds no $master"
    }
    set added {}
    dict for {name cell} $result {
        if {![dict exists $source $name]} {
            lappend added $name $cell
        }
    }
    return [list $kept $expected $added]
}

package require tcltest 2
namespace import ::tcltest::*
source [file join $::projectRoot lib flowreport.tcl]

proc case {name} {
    set channel [open [file join $::projectRoot tests cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

# The same report with its table rows in the opposite order.
proc reversed {text} {
    set rows {}
    set others {}
    foreach line [split $text \n] {
        if {[string match "drive_*" $line]} {
            lappend rows $line
        } else {
            lappend others $line
        }
    }
    set position [lsearch -glob $others {-----*}]
    return [join [linsert $others [expr {$position + 1}] {*}[lreverse $rows]] \n]
}

# SLACK
test flow-slack-known {the worst data check of a routed run} -body {
    flowreport::worst_slack [case flow_timing_fast_fall.txt]
} -result 0.121

test flow-slack-reversed {the worst row counts when it comes last} -body {
    flowreport::worst_slack [reversed [case flow_timing_fast_fall.txt]]
} -result 0.121

test flow-slack-middle {the worst setup row is not the first} -body {
    flowreport::slacks [case flow_timing_rising.txt] setup
} -result {drive_p2/X 0.411 drive_p2b/Y 0.371 drive_p2e/X 0.570}

test flow-slack-hold {a hold slack below every setup slack is the worst} -body {
    flowreport::worst_slack [case flow_timing_rising.txt]
} -result 0.173

test flow-slack-negative {a violated check gives its negative slack} -body {
    flowreport::worst_slack [case flow_timing_violated.txt]
} -result -0.482

test flow-slack-negative-reversed {the violated row counts when it comes last} -body {
    flowreport::worst_slack [reversed [case flow_timing_violated.txt]]
} -result -0.482

# BAD TIMING REPORTS
test flow-missing-hold {a report without its hold section fails} -body {
    flowreport::worst_slack [case flow_timing_no_hold.txt]
} -returnCodes error -result {no hold section in the timing report}

test flow-missing-setup {a report without its setup section fails} -body {
    flowreport::worst_slack [string map {"== setup" "== other"} [case flow_timing_fast_fall.txt]]
} -returnCodes error -result {no setup section in the timing report}

test flow-no-checks {a setup section with no paths fails} -body {
    flowreport::worst_slack "== setup\nNo paths found.\n\n== hold\nNo paths found.\n\n== end\n"
} -returnCodes error -result {no setup checks in the timing report}

test flow-garbled {a garbled slack fails} -body {
    flowreport::worst_slack [case flow_timing_garbled.txt]
} -returnCodes error -result {slack of drive_p1eb/Y '0.1z1' is not a number}

test flow-unknown-line {a line that is no table row fails} -body {
    flowreport::worst_slack [string map {"== hold" "drive_p1 slack 0.5\n== hold"} \
        [case flow_timing_fast_fall.txt]]
} -returnCodes error -match glob -result {unexpected line in the setup section*}

test flow-cut {a report cut inside its last section fails} -body {
    flowreport::worst_slack [string range [case flow_timing_fast_fall.txt] 0 \
        [string first "== paths" [case flow_timing_fast_fall.txt]]-1]
} -returnCodes error -result {the hold section of the timing report ends early}

test flow-sign {a negative slack marked MET fails} -body {
    flowreport::worst_slack [string map {"0.364 (MET)" "-0.364 (MET)"} [case flow_timing_fast_fall.txt]]
} -returnCodes error -match glob -result {*disagrees with MET}

# ROUTING
test flow-drc-count {each violation heading counts} -body {
    flowreport::drc_count [case flow_route_drc.txt]
} -result 2

test flow-drc-clean {an empty DRC report is clean} -body {
    flowreport::drc_count ""
} -result 0

test flow-drc-garbled {a DRC report with text and no heading fails} -body {
    flowreport::drc_count "detailed routing stopped\n"
} -returnCodes error -result {DRC report holds no violation headings}

test flow-antennas {the net count of check_antennas} -body {
    flowreport::antenna_count [case flow_route_checks.txt]
} -result 2

test flow-antennas-missing {a log without the antenna summary fails} -body {
    flowreport::antenna_count "unrouted_nets = 0\n"
} -returnCodes error -result {no antenna summary in the log}

test flow-unrouted {the unrouted net count} -body {
    flowreport::unrouted_count [case flow_route_checks.txt]
} -result 1

test flow-unrouted-garbled {a count that is not whole fails} -body {
    flowreport::unrouted_count "unrouted_nets = 1.5\n"
} -returnCodes error -result {unrouted net count '1.5' is not a whole number}

test flow-unrouted-missing {a log without the count fails} -body {
    flowreport::unrouted_count "\[INFO ANT-0002\] Found 0 net violations.\n"
} -returnCodes error -result {no single unrouted net count in the log}

# LINE CELLS
set rtl {
  sky130_fd_sc_hd__clkdlybuf4s50_1 delay01 (.A(clk), .X(line01));
  sky130_fd_sc_hd__clkdlybuf4s50_1 delay02 (.A(line01), .X(line02));
  sky130_fd_sc_hd__clkdlybuf4s50_1 delay03 (.A(line02), .X(line03));
  sky130_fd_sc_hd__and2_2 drive_p1 (.A(line01), .B(line03), .X(p1));
}

test flow-cells-kept {every line cell kept} -body {
    flowreport::line_cells $rtl "$rtl sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_1 ();\n" \
        sky130_fd_sc_hd__clkdlybuf4s50_1
} -result {3 3 {TAP_1 sky130_fd_sc_hd__tapvpwrvgnd_1}}

test flow-cells-replaced {a line cell replaced by another master is not kept} -body {
    flowreport::line_cells $rtl [string map {"clkdlybuf4s50_1 delay02" "clkbuf_8 delay02"} $rtl] \
        sky130_fd_sc_hd__clkdlybuf4s50_1
} -result {2 3 {}}

test flow-cells-removed {a line cell removed and a buffer added} -body {
    flowreport::line_cells $rtl [string map {"clkdlybuf4s50_1 delay03" "clkbuf_8 \\rebuffer1"} $rtl] \
        sky130_fd_sc_hd__clkdlybuf4s50_1
} -result {2 3 {rebuffer1 sky130_fd_sc_hd__clkbuf_8}}

test flow-cells-none {an RTL without line cells fails} -body {
    flowreport::line_cells "" $rtl sky130_fd_sc_hd__clkdlybuf4s50_1
} -returnCodes error -result {the RTL holds no sky130_fd_sc_hd__clkdlybuf4s50_1}

test flow-cells-twice {a netlist naming an instance twice fails} -body {
    flowreport::line_cells $rtl "$rtl$rtl" sky130_fd_sc_hd__clkdlybuf4s50_1
} -returnCodes error -result {instance delay01 appears twice}

cleanupTests

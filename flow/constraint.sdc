# CLOCK
# In the flow clk is a virtual clock, because the tree builder takes the line for a clock net
# and stops on its dont_touch cells. The timing runs set clk_network, which makes clk the real,
# propagated clock, so that each check gets the reconvergence credit for the cells its two sides
# share.
if {[info exists clk_network]} {
    create_clock -name clk -period 1000 -waveform {0 500} [get_ports clk]
    set_propagated_clock [all_clocks]
} else {
    create_clock -name clk -period 1000 -waveform {0 500}
    set_input_delay 0 -clock clk -rise [get_ports clk]
    set_input_delay 0 -clock clk -clock_fall -fall -add_delay [get_ports clk]
}

# LOADS
# Each phase carries its switch gates in both integrators (1.31 fF a um of NMOS and 0.97 fF a um
# of PMOS, W/L x/0.35 at tt), the top level's 30 fF and integ2's extracted tracks. The early
# pairs come to 35 or 36 fF and keep the earlier 36 fF. The logic bench reads these lines.
set_input_transition 0.8 [get_ports clk]
set_load 0.047 [get_ports p1]
set_load 0.049 [get_ports p1b]
set_load 0.036 [get_ports p1e]
set_load 0.036 [get_ports p1eb]
set_load 0.049 [get_ports p2]
set_load 0.052 [get_ports p2b]
set_load 0.036 [get_ports p2e]
set_load 0.036 [get_ports p2eb]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# EDGE
# STA gives an AND its earliest input for its earliest output edge, but a phase only starts when
# its later input (B, the late tap) arrives, and ends with its earlier one (A). So each run
# times one clk edge: on the falling edge the p1 family ends and the p2 family starts, on the
# rising edge the reverse. The arcs that cannot make the timed transitions are disabled.
if {![info exists clk_edge]} {
    set clk_edge fall
}
if {$clk_edge eq "fall"} {
    set ending {p1 p1e p1b p1eb}
    set starting {p2 p2e p2b p2eb}
} else {
    set ending {p2 p2e p2b p2eb}
    set starting {p1 p1e p1b p1eb}
}

proc phase_pin {phase} {
    if {[string match *b $phase]} {
        return [get_pins drive_$phase/Y]
    }
    return [get_pins drive_$phase/X]
}

proc phase_output {phase} {
    if {[string match *b $phase]} {
        return Y
    }
    return X
}

foreach phase $ending {
    set_disable_timing -from B -to [phase_output $phase] [get_cells drive_$phase]
}
foreach phase $starting {
    set_disable_timing -from A -to [phase_output $phase] [get_cells drive_$phase]
}

# GAP
# Every phase of one family must end at least 5 ns before any phase of the other starts. An AND
# output (p1, p2, p1e, p2e) is active high, a NAND output active low.
foreach end $ending {
    set end_edge [expr {[string match *b $end] ? "-rise_to" : "-fall_to"}]
    foreach start $starting {
        set start_edge [expr {[string match *b $start] ? "-fall_from" : "-rise_from"}]
        set_data_check $start_edge [phase_pin $start] $end_edge [phase_pin $end] -setup 5
    }
}

# LEAD
# The early copy of the ending family must end at least 3 ns before its main phase.
set main [lindex $ending 0]
set early [lindex $ending 1]
set_data_check -fall_from [phase_pin $main] -fall_to [phase_pin $early] -setup 3
set_data_check -rise_from [phase_pin ${main}b] -rise_to [phase_pin ${early}b] -setup 3

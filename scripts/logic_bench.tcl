#!/usr/bin/env tclsh

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib files.tcl]

# Slow and fast Liberty corners of the specification's ranges
set corners {slow ss_n40C_1v60 fast ff_n40C_1v95}

set clk_transition_ns 0.8

proc fail {message} {
    puts stderr "logic: $message"
    exit 1
}

proc run {log args} {
    if {[catch {exec {*}$args >& $log} message]} {
        fail "[lindex $args 0] failed, see $log"
    }
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# TOOLS AND KIT
foreach tool {iverilog vvp yosys sta} {
    if {[auto_execok $tool] eq ""} {
        fail "missing tool $tool"
    }
}
if {![info exists env(PDK_ROOT)]} {
    fail "PDK_ROOT is not set"
}
set kit [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd]
if {![file isdirectory $kit]} {
    fail "no sky130_fd_sc_hd under $env(PDK_ROOT)"
}
if {[info exists env(SIGNOFF_DIR)]} {
    set work $env(SIGNOFF_DIR)
} elseif {[llength $argv] == 1} {
    set work [file normalize [lindex $argv 0]]
} else {
    fail "usage: logic_bench.tcl WORK_FOLDER, or SIGNOFF_DIR set"
}
file mkdir $work
cd $work
set rtl [file join $root rtl nonoverlap.sv]
set tt_liberty [file join $kit lib sky130_fd_sc_hd__tt_025C_1v80.lib]

# NETLIST FOR OPENSTA
run yosys.log yosys -q -p "read_liberty -lib $tt_liberty; read_verilog -sv $rtl;\
    hierarchy -check -top nonoverlap; write_verilog -noattr nonoverlap.v"

# Output loads of the flow's constraints, the macro's own load on each phase
set output_loads {}
set ports_loaded {}
foreach {line port} [regexp -all -inline -line {^set_load [0-9.]+ \[get_ports (\w+)\]$} \
        [files::slurp [file join $root flow constraint.sdc]]] {
    lappend ports_loaded $port
    append output_loads "$line\n"
}
if {[lsort $ports_loaded] ne [lsort {p1 p1b p1e p1eb p2 p2b p2e p2eb}]} {
    fail "flow/constraint.sdc does not load each phase once"
}

# Wire loads of the inner nets, as the schematic carries them
set wire_loads {}
foreach {- net farad} [regexp -all -inline -line {^cwire_\S+ (\S+) vss ([0-9.]+)f$} \
        [files::slurp [file join $root cells nonoverlap.spice]]] {
    append wire_loads "set_load [expr {$farad / 1000.0}] \[get_nets $net\]\n"
}
if {$wire_loads eq ""} {
    fail "no wire loads in cells/nonoverlap.spice"
}

# SDF
# Icarus needs three values for voltage and temperature, and stops at the top cell's block of
# zero interconnect delays.
dict for {name corner} $corners {
    write_file sta_$name.tcl "read_liberty [file join $kit lib sky130_fd_sc_hd__$corner.lib]
read_verilog nonoverlap.v
link_design nonoverlap
${output_loads}set_input_transition $clk_transition_ns \[get_ports clk\]
$wire_loads
write_sdf -include_typ -no_timestamp sta_$name.sdf
exit
"
    run sta_$name.log sta -no_splash -exit sta_$name.tcl
    if {[regexp -line {^.*(Warning|Error).*$} [files::slurp sta_$name.log] line]} {
        fail "OpenSTA at $name: $line"
    }
    set sdf [files::slurp sta_$name.sdf]
    set edits 0
    incr edits [regsub {\(VOLTAGE ([-0-9.]+)::([-0-9.]+)\)} $sdf {(VOLTAGE \1:\1:\2)} sdf]
    incr edits [regsub {\(TEMPERATURE ([-0-9.]+)::([-0-9.]+)\)} $sdf {(TEMPERATURE \1:\1:\2)} sdf]
    set top [string first {(CELLTYPE "nonoverlap")} $sdf]
    if {$edits != 2 || $top < 0} {
        fail "unexpected SDF header from OpenSTA in sta_$name.sdf"
    }
    set start [string last "(CELL\n" $sdf $top]
    set next [string first "(CELL\n" $sdf $top]
    if {$start < 0 || $next < 0 || [string first INSTANCE [string range $sdf $start $next]] < 0} {
        fail "cannot find the top cell's block in sta_$name.sdf"
    }
    write_file $name.sdf [string replace $sdf $start [expr {$next - 1}] ""]
}

# SIMULATIONS
set models [list [file join $kit verilog primitives.v] [file join $kit verilog sky130_fd_sc_hd.v]]
foreach bench {check reset} {
    run iverilog_$bench.log iverilog -g2012 -gspecify -DSKY130_FD_SC_HD__LPFLOW_BLEEDER_1_V \
        -o $bench.vvp [file join $root benches logic nonoverlap_$bench.sv] $rtl {*}$models
}

# Every line of the simulator's output must be known, so an SDF warning or error fails.
proc simulate {bench name arguments pattern} {
    set log ${bench}_$name.log
    if {[catch {exec vvp -n $bench.vvp {*}$arguments >& $log} message]} {
        fail "vvp failed on $bench at $name, see $log"
    }
    set result {}
    foreach line [split [string trimright [files::slurp $log]] \n] {
        if {[regexp $pattern $line]} {
            set result [lrange [regexp -inline $pattern $line] 1 end]
        } elseif {[string match "FAIL *" $line]} {
            puts stderr "$bench $name: $line"
        } elseif {![regexp {: \$finish called at \d+} $line]} {
            fail "unexpected line in $log: $line"
        }
    }
    if {$result eq ""} {
        fail "no result line in $log"
    }
    return $result
}

set failures 0
set unknowns 0
set check_pattern {^check failures (\d+) gap ([-0-9.]+) lead ([-0-9.]+) width ([-0-9.]+) skew ([-0-9.]+) match ([-0-9.]+) cell_rise ([-0-9.]+) cell_fall ([-0-9.]+)$}
set reset_pattern {^reset unknowns (\d+) known_at_start (\d+)$}
set figures {}

dict for {name corner} $corners {
    lassign [simulate check $name +sdf=$name.sdf $check_pattern] \
        count gap lead width skew match cell_rise cell_fall
    incr failures $count
    lappend figures failures_$name $count gap_${name}_ns $gap lead_${name}_ns $lead width_${name}_ns $width \
        skew_${name}_ns $skew source_match_${name}_ns $match cell_rise_${name}_ns $cell_rise \
        cell_fall_${name}_ns $cell_fall
}

foreach {name arguments} [list zero_delay {} slow +sdf=slow.sdf fast +sdf=fast.sdf] {
    lassign [simulate reset $name $arguments $reset_pattern] count known
    if {$known != 0} {
        fail "reset test at $name started with $known nets known, not from an all-unknown state"
    }
    incr unknowns $count
    lappend figures unknowns_$name $count
}

# FIGURES
foreach {figure value} $figures {
    puts "$figure = $value"
}
puts "failures = $failures"
puts "unknowns = $unknowns"

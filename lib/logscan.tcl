package require Tcl 8.6
package provide logscan 1.0

namespace eval logscan {
    namespace export fallbacks scan figures
}

# Count the transient operating points that replaced a failed one.
# A log without its circuit line or its closing note is refused, because
# a truncated log would otherwise read as clean.
proc logscan::fallbacks {text} {
    if {![regexp -line {^Circuit: } $text]} {
        error "not an ngspice log: no circuit line"
    }
    if {![regexp -line {^Note: Simulation executed from \.control section} $text]} {
        error "ngspice log ends early: no closing note"
    }
    return [regexp -all -line {^Note: Transient op started} $text]
}

proc logscan::scan {path} {
    if {![file readable $path]} {
        error "no log at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return [fallbacks $text]
}

# PRINTED FIGURES
# Values that the deck printed as "name = number", for each name asked. The
# last value printed under a name counts. A name never printed, or printed
# with something other than a number, is an error.
proc logscan::figures {text names} {
    fallbacks $text
    set values [dict create]
    foreach name $names {
        if {![regexp {^\w+$} $name]} {
            error "'$name' is not a figure name"
        }
        set found [regexp -all -inline -line "^$name = (\\S+)\\s*\$" $text]
        if {[llength $found] == 0} {
            error "$name was not printed"
        }
        set value [lindex $found end]
        if {![string is double -strict $value]} {
            error "$name = '$value' is not a number"
        }
        dict set values $name $value
    }
    return $values
}

# COMMAND LINE
# With no argument the log of the current signoff run is read.
if {[info exists argv0] && [file tail $argv0] eq "logscan.tcl"} {
    if {[llength $argv] > 1} {
        puts stderr "usage: tclsh lib/logscan.tcl ?run.log?"
        exit 2
    }
    if {[llength $argv] == 1} {
        set path [lindex $argv 0]
    } elseif {[info exists env(SIGNOFF_DIR)]} {
        set path [file join $env(SIGNOFF_DIR) run.log]
    } else {
        puts stderr "logscan: no log given and SIGNOFF_DIR is not set"
        exit 2
    }
    if {[catch {logscan::scan $path} count]} {
        puts stderr "logscan: $count"
        exit 1
    }
    puts "op_fallbacks = $count"
}

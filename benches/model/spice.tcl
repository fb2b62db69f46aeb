package require Tcl 8.6

namespace eval spice {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
}

# DECK
# The corner's header and cells go ahead of a deck of the project. The
# header's .temp stands unless a temperature is given, in which case a later
# .temp replaces it at the same process and supply.
proc spice::deck {template folder {temperature {}} {includes {}}} {
    variable root
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists ::env($name)] || ![file readable $::env($name)]} {
            error "$name is not set or not readable"
        }
    }
    set channel [open [file join $root $template] r]
    set lines [split [read $channel] \n]
    close $channel
    set deck [list [lindex $lines 0] ".include \"$::env(SIGNOFF_HEADER)\""]
    if {$temperature ne ""} {
        lappend deck ".temp $temperature"
    }
    lappend deck ".include \"$::env(SIGNOFF_NETLIST)\""
    foreach include $includes {
        lappend deck ".include \"[file join $root $include]\""
    }
    lappend deck {*}[lrange $lines 1 end]
    file mkdir $folder
    set path [file join $folder deck.sp]
    set channel [open $path w]
    puts $channel [join $deck \n]
    close $channel
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set num_threads=1"
    close $channel
    return $path
}

# RUN
# ngspice in batch in the deck's folder. Any error line, or a missing last
# echo, fails the run. Returns the log.
proc spice::run {path done} {
    set folder [file dirname $path]
    set log [file join $folder run.log]
    set status [catch {exec sh -c "cd '$folder' && ngspice -b deck.sp > run.log 2>&1"} message]
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {$status} {
        error "ngspice failed in $folder: $message"
    }
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error|fatal|singular matrix|timestep too small} $line]} {
            error "ngspice in $folder: $line"
        }
    }
    if {![regexp -line "^$done\$" $text]} {
        error "ngspice in $folder stopped before '$done'"
    }
    return $text
}

# PRINTED VALUE
# A value that ngspice printed as 'name = value' or 'name   value'.
proc spice::printed {text name} {
    if {![regexp -line "^$name\\s+=?\\s*(\\S+)\\s*\$" $text - value]
            || ![string is double -strict $value]} {
        error "ngspice printed no $name"
    }
    return $value
}

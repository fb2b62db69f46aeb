package require Tcl 8.6

namespace eval spice {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
}
source [file join $spice::root lib files.tcl]

proc spice::subcircuits {path} {
    set text [files::slurp $path]
    lmap {- name} [regexp -all -inline -line -nocase {^\.subckt\s+(\S+)} $text] {string tolower $name}
}

# DECK
# The corner's header and cells go ahead of a deck of the project, as signoff
# puts them ahead of a plain deck. An include of the deck whose subcircuits
# the cells already hold is dropped, so that a drawn cell is simulated from
# its extraction. The header's .temp stands unless a temperature is given, in
# which case a later .temp replaces it at the same process and supply. Each
# name of parameters sets its value on the template's .param lines, where it
# must stand once.
proc spice::deck {template folder {temperature {}} {parameters {}}} {
    variable root
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists ::env($name)] || ![file readable $::env($name)]} {
            error "$name is not set or not readable"
        }
    }
    set cells [subcircuits $::env(SIGNOFF_NETLIST)]
    set lines [split [files::slurp [file join $root $template]] \n]
    set deck [list [lindex $lines 0] ".include \"$::env(SIGNOFF_HEADER)\""]
    if {$temperature ne ""} {
        lappend deck ".temp $temperature"
    }
    lappend deck ".include \"$::env(SIGNOFF_NETLIST)\""
    set found [dict map {name value} $parameters {expr 0}]
    foreach line [lrange $lines 1 end] {
        if {[regexp -nocase {^\.param\s} $line]} {
            dict for {name value} $parameters {
                dict incr found $name [regsub -all "(\\s)$name=(\\{\[^\}\]*\\}|\\S+)" $line "\\1$name=$value" line]
            }
        }
        if {[regexp -nocase {^\.include\s+"?([^"\s]+)"?\s*$} $line - include]} {
            set path [file join $root $include]
            set defined [subcircuits $path]
            set known 0
            foreach name $defined {
                if {$name in $cells} {
                    incr known
                }
            }
            if {$known > 0 && $known == [llength $defined]} {
                continue
            }
            set line ".include \"$path\""
        }
        lappend deck [string map [list {$ROOT} $root] $line]
    }
    dict for {name count} $found {
        if {$count != 1} {
            error "$template sets $name on $count .param lines, not once"
        }
    }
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
    finish [start $path] $done
}

# RUN IN THE BACKGROUND
# ngspice on one deck while the caller goes on. spice::finish waits for it
# and checks it as spice::run does.
proc spice::start {path} {
    set folder [file dirname $path]
    list $folder [open "|sh -c {cd '$folder' && exec ngspice -b deck.sp > run.log 2>&1}" r]
}

proc spice::stop {run} {
    lassign $run folder channel
    catch {exec kill {*}[pid $channel]}
    catch {close $channel}
}

proc spice::finish {run done} {
    lassign $run folder channel
    if {[catch {close $channel} message]} {
        error "ngspice failed in $folder: $message"
    }
    check $folder $done
}

# RUNS AT ONCE
# One ngspice for each deck, all started together, each checked as by
# spice::run. Every run is waited for before any failure is raised. Returns
# the logs in the order of the decks.
proc spice::run_all {paths done} {
    set runs [lmap path $paths {start $path}]
    set logs {}
    set failure {}
    foreach run $runs {
        if {[catch {finish $run $done} log]} {
            if {$failure eq ""} {
                set failure $log
            }
        } else {
            lappend logs $log
        }
    }
    if {$failure ne ""} {
        error $failure
    }
    return $logs
}

# LOG CHECK
proc spice::check {folder done} {
    set text [files::slurp [file join $folder run.log]]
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

#!/usr/bin/env tclsh
# Prints the extracted coupling of every clock phase into S2, x and bb, in fF.
set root [file join [file dirname [info script]] .. ..]
source [file join $root lib files.tcl]
source [file join $root lib coupling.tcl]

if {![info exists env(SIGNOFF_NETLIST)]} {
    puts stderr "SIGNOFF_NETLIST is not set"
    exit 1
}
set text ""
foreach path $env(SIGNOFF_NETLIST) {
    append text [files::slurp $path] \n
}

set phases {p1 p1b p1e p1eb p2 p2b p2e p2eb}
set victims {s2 x bb}
if {[catch {coupling::table $text $victims $phases} table]} {
    puts stderr $table
    exit 1
}

foreach victim $victims {
    set largest 0.0
    foreach phase $phases {
        set femtofarads [expr {[dict get $table $victim $phase] * 1e15}]
        puts [format "%s_%s_ff = %.4f" $phase $victim $femtofarads]
        set largest [expr {max($largest, $femtofarads)}]
    }
    puts [format "largest_%s_ff = %.4f" $victim $largest]
}

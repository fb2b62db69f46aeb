# PLOT HELPERS
source [file join [file dirname [info script]] .. .. lib files.tcl]

namespace eval plot {
    variable folder [file join [file dirname [info script]] .. .. build plots]
}


# Writes rows of numbers as a whitespace table under build/plots and returns its path.
proc plot::write_data {name rows} {
    variable folder
    file mkdir $folder
    set path [file normalize [file join $folder $name]]
    set channel [open $path w]
    foreach row $rows {
        puts $channel [join $row " "]
    }
    close $channel
    return $path
}

proc plot::gnuplot {png commands} {
    variable folder
    file mkdir $folder
    set script [file join $folder [file rootname [file tail $png]].gp]
    set channel [open $script w]
    puts $channel "set terminal pngcairo size 640,400 font \"sans,10\""
    puts $channel "set termoption noenhanced"
    puts $channel "set output \"[file normalize $png]\""
    puts $channel $commands
    close $channel
    exec gnuplot $script
}

# "name = value" lines of a post script's log, which is no ngspice log.
proc plot::figures {text names} {
    set values [dict create]
    foreach name $names {
        if {![regexp -line "^$name = (\\S+)\\s*\$" $text -> value]} {
            error "$name was not printed"
        }
        if {![string is double -strict $value]} {
            error "$name = '$value' is not a number"
        }
        dict set values $name $value
    }
    return $values
}

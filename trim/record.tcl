set here [file dirname [file normalize [info script]]]
source [file join $here trim.tcl]
source [file join $here transistors.tcl]

set folder $env(SIGNOFF_DIR)
file delete [file join $folder calls.txt] [file join $folder result.txt]

if {[catch {trimsearch::run [list trimtransistors::device $folder]} result]} {
    set channel [open [file join $folder result.txt] w]
    puts $channel [list error $result]
    close $channel
    puts stderr "trim search failed: $result"
    exit 1
}

set channel [open [file join $folder result.txt] w]
puts $channel $result
close $channel
foreach name {code offset_before_mv offset_after_mv steps periods} {
    puts "$name = [dict get $result $name]"
}

package require tcltest 2
namespace import ::tcltest::*
source [file join $::projectRoot lib files.tcl]
source [file join $::projectRoot trim transistors.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc readCase {name} {
    files::slurp [file join $::projectRoot tests cases $name]
}

# DECK
# Code 37 is 100101, so b0, b2 and b5 are set. With 5 lead periods the eight
# averaged windows run from 5.001 to 13.001 us.
test deck-bits {the code reaches the trim pins bit by bit} -setup {
    set env(SIGNOFF_HEADER) header.spice
    set env(SIGNOFF_NETLIST) cells.spice
} -body {
    set deck [trimtransistors::deck 37 5 8]
    list [regexp -line {^\.param b0=1 b1=0 b2=1 b3=0 b4=0 b5=1$} $deck] \
        [regexp -line {^vt5 t5 0 \{b5\*vdd\}$} $deck]
} -result {1 1}

test deck-windows {each averaged window is one whole period after the lead} -setup {
    set env(SIGNOFF_HEADER) header.spice
    set env(SIGNOFF_NETLIST) cells.spice
} -body {
    set deck [trimtransistors::deck 37 5 8]
    list [regexp -all -line {^meas tran period[0-9] avg v\(vout\)} $deck] \
        [regexp -line {^meas tran period1 avg v\(vout\) from=5.001u to=6.001u$} $deck] \
        [regexp -line {^meas tran period8 avg v\(vout\) from=12.001u to=13.001u$} $deck] \
        [regexp -line {^tran 1u 13.002u 0 10n$} $deck]
} -result {8 1 1 1}

# NGSPICE LOG
# trim_device_run.log is call 8 of sample 1 of the recorded run (code 33).
# Its periods read 0.9001805, 1798, 1790, 1783, 1776, 1769, 1763 and 1756 in
# units of 0.1 uV, whose mean is 0.9001780 V, so the offset is 0.1780 mV.
test device-log-known {the periods of an ngspice log give the offset} -body {
    set log [trimtransistors::trim_log [readCase trim_device_run.log] 33 46 8 0.9]
    near [trimsearch::read_log $log 33 8] 0.178e-3 1e-9
} -result 1

test device-log-records {the trim log starts with code and settle and ends with vcm} -body {
    set log [split [trimtransistors::trim_log [readCase trim_device_run.log] 33 46 8 0.9] \n]
    list [lrange $log 0 2] [lrange $log end-1 end]
} -result {{{code 33} {settle 46} {period 1 9.0018050000e-01}} {{vcm 0.9} end}}

test device-log-truncated {a log cut before its closing note fails} -body {
    set text [readCase trim_device_run.log]
    trimtransistors::trim_log [string range $text 0 [string first "Note: Simulation executed" $text]-1] 33 46 8 0.9
} -returnCodes error -result {ngspice log ends early}

test device-log-error {an ngspice error fails} -body {
    set text [string map {"period3 = 9.0017900000e-01" "Error: no such vector period3"} \
        [readCase trim_device_run.log]]
    trimtransistors::trim_log $text 33 46 8 0.9
} -returnCodes error -match glob -result {ngspice error: Error: no such vector period3}

test device-log-missing {a period that was not printed fails} -body {
    set text [string map {"period3 = 9.0017900000e-01\n" ""} [readCase trim_device_run.log]]
    trimtransistors::trim_log $text 33 46 8 0.9
} -returnCodes error -result {period 3 was not printed}

test device-log-garbled {a garbled period value fails when the log is read} -body {
    set text [string map {"period4 = 9.0017830000e-01" "period4 = 9.00z7830000e-01"} \
        [readCase trim_device_run.log]]
    trimsearch::read_log [trimtransistors::trim_log $text 33 46 8 0.9] 33 8
} -returnCodes error -match glob -result {*period 4 value '9.00z7830000e-01' is not a number*}

cleanupTests

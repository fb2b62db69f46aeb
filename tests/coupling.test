package require tcltest 2
namespace import ::tcltest::*
source [file join $::projectRoot lib files.tcl]
source [file join $::projectRoot lib coupling.tcl]
source [file join $::projectRoot lib logscan.tcl]
source [file join $::projectRoot lib excursion.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc readCase {name} {files::slurp [file join $::projectRoot tests cases $name]}

# CAPACITANCE VALUES
test coupling-values {plain, suffixed and unit-carrying values read alike} -body {
    lmap token {5.3e-16 0.53f 0.53fF 530a 1.2p} {expr {[coupling::value $token] * 1e15}}
} -match glob -result {0.53* 0.53* 0.53* 0.53* 120*}

test coupling-bad-value {a word that is no capacitance fails} -body {
    list [catch {coupling::value cmodel}] [catch {coupling::value nan}]
} -result {1 1}

test coupling-bad-value-message {the unreadable word is named} -body {
    coupling::value cmodel
} -returnCodes error -match glob -result {*is not a capacitance}

test coupling-node {instance paths and piece suffixes name the net} -body {
    lmap node {xdut/xint2/S2 xint2.x p1__3} {coupling::node_net $node}
} -result {s2 x p1}

# TABLE FROM A NETLIST
test coupling-table {capacitors either way round and over continuations are summed} -body {
    set table [coupling::table [readCase coupling_extract.spice] {s2 x} {p1 p2 p2b p2e p2eb}]
    list [near [dict get $table s2 p2e] 2.76e-17 1e-21] [near [dict get $table s2 p2eb] 2.77e-17 1e-21] \
        [near [dict get $table x p2b] 3.31e-17 1e-21] [near [dict get $table x p2] 2.76e-17 1e-21] \
        [dict get $table s2 p1] [dict get $table x p1]
} -result {1 1 1 1 0.0 0.0}

test coupling-no-value {a capacitor line without a value fails} -body {
    coupling::table [readCase coupling_no_value.spice] {s2 x} {p1 p2}
} -returnCodes error -match glob -result {capacitor line cannot be read*}

test coupling-garbled {a line that is no element fails} -body {
    coupling::table [readCase coupling_garbled.spice] {s2 x} {p1 p2}
} -returnCodes error -match glob -result {line cannot be read*}

test coupling-missing-net {a phase that the netlist never names fails} -body {
    coupling::table [readCase coupling_extract.spice] {s2 x} {p1 p3}
} -returnCodes error -result {net p3 is not in the netlist}

# EXCURSION
test excursion-log {the figures of an excursion run are read} -body {
    set read [logscan::figures [readCase excursion_run.log] {vout_mean vout_sample vout_previous}]
    set figures [excursion::figures [dict get $read vout_mean] [dict get $read vout_sample] [dict get $read vout_previous]]
    list [near [dict get $figures excursion_mv] 0.419 1e-3] [near [dict get $figures drift_mv] -0.003 1e-6]
} -result {1 1}

test excursion-missing {a run that never printed its sample fails} -body {
    set text [string map {"vout_sample = 0.899238\n" ""} [readCase excursion_run.log]]
    logscan::figures $text {vout_mean vout_sample vout_previous}
} -returnCodes error -match glob -result {vout_sample was not printed}

test excursion-not-number {a value that is no number fails} -body {
    excursion::figures 0.9 nan 0.9
} -returnCodes error -result {'nan' is not a number}

cleanupTests

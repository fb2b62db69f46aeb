package require Tcl 8.6
package provide trimtransistors 1.0
lappend auto_path [file dirname [file normalize [info script]]]
package require trimsearch

namespace eval trimtransistors {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable calls 0
    variable shooting 41      ;# periods of one shooting step
    variable clockStart 5     ;# periods for the clock generator to leave its start
}
source [file join $trimtransistors::root lib files.tcl]

# DECK
# Every call writes the same deck but for the code, so that each run of a
# sample draws the same mismatch from the header's seed.
proc trimtransistors::deck {code lead average} {
    variable root
    set bits {}
    for {set bit 0} {$bit < 6} {incr bit} {
        append bits " b$bit=[expr {($code >> $bit) & 1}]"
    }
    set lines [list "mulberry-lowpass trim device" \
        ".include \"$::env(SIGNOFF_HEADER)\"" \
        ".include \"$::env(SIGNOFF_NETLIST)\""]
    foreach cell {capbanks switch_sizes integ1 mulberry_lowpass} {
        lappend lines ".include \"[file join $root cells $cell.spice]\""
    }
    lappend lines "" ".param$bits" ".param v1init={vcm} voutinit={vcm}" ""
    lappend lines {* SOURCES} \
        {vdd vdd 0 {vdd}} \
        {vcm vcmsrc 0 {vcm}} \
        {rcm vcmsrc vcm 100} \
        {vin vinsrc 0 {vcm}} \
        {rin vinsrc vin 1k} \
        {vclk clksrc 0 pulse(0 {vdd} 1n 1n 1n 499n 1u)} \
        {rclk clksrc clk 1k}
    for {set bit 0} {$bit < 6} {incr bit} {
        lappend lines "vt$bit t$bit 0 {b$bit*vdd}"
    }
    lappend lines {xdut vin vout vcm clk t0 t1 t2 t3 t4 t5 vdd 0 mulberry_lowpass} \
        {cadc vout 0 2p} "" \
        {* REST STATE AT T = 0, IN P2} \
        {.ic v(vout)={voutinit} v(xdut.v1)={v1init}} \
        {.ic v(xdut.xint1.s1)={vcm} v(xdut.xint1.ga)={vcm} v(xdut.xint1.gb)={vcm}} \
        {.ic v(xdut.xint1.ca)={voutinit} v(xdut.xint1.cb)={vcm}} \
        {.ic v(xdut.xint2.s2)={vcm} v(xdut.xint2.x)={vcm} v(xdut.xint2.ab)={vcm}} \
        {.ic v(xdut.xint2.bt)={vcm} v(xdut.xint2.bb)={vcm}} ""

    # One shooting step finds the rest state. Its own start correction takes
    # the ideal equation's first ten periods as unity, which leaves about a
    # tenth of the error (vout then drifts by 5 uV a period), so the
    # correction is divided by that matrix to the tenth power before the
    # averaged run starts again from t = 0. The windows open on the clock's
    # rising edge at 1 ns into a period, where the source sets a time point.
    lappend lines .control {set noaskquit} {set numdgt=10} {save v(vout) v(xdut.v1) v(vin)} \
        "source [file join $root benches shooting.ngspice]" \
        {let q11 = 1} {let q12 = 0} {let q21 = 0} {let q22 = 1} {let count = 0} \
        {while count < 10} \
        {  let n11 = q11 * a11 + q12 * a21} \
        {  let n12 = q11 * a12 + q12 * a22} \
        {  let n21 = q21 * a11 + q22 * a21} \
        {  let n22 = q21 * a12 + q22 * a22} \
        {  let q11 = n11} {  let q12 = n12} {  let q21 = n21} {  let q22 = n22} \
        {  let count = count + 1} \
        end \
        {let shift1 = v1rest - v1a} \
        {let shift2 = outrest - outa} \
        {let qdet = q11 * q22 - q12 * q21} \
        {let v1new = v1z + (q22 * shift1 - q12 * shift2) / qdet} \
        {let outnew = outz + (q11 * shift2 - q21 * shift1) / qdet} \
        {alterparam v1init = $&v1new} \
        {alterparam voutinit = $&outnew} \
        reset \
        "tran 1u [expr {$lead + $average}].002u 0 10n"
    set names {}
    for {set period 1} {$period <= $average} {incr period} {
        set start [expr {$lead + $period - 1}]
        lappend lines "meas tran period$period avg v(vout) from=$start.001u to=[expr {$start + 1}].001u"
        lappend names period$period
    }
    lappend lines "print $names" .endc .end
    join $lines \n
}

# LOG
# The trim log of one call, from the ngspice log of its deck.
proc trimtransistors::trim_log {text code settle average vcm} {
    if {![regexp -line {^Note: Simulation executed from \.control section} $text]} {
        error "ngspice log ends early"
    }
    if {[regexp -line -nocase {^\s*error\M.*$} $text line]} {
        error "ngspice error: $line"
    }
    set log [list "code $code" "settle $settle"]
    for {set period 1} {$period <= $average} {incr period} {
        if {![regexp -line "^(?:\\S+\\.)?period$period = (\\S+)\\s*\$" $text -> value]} {
            error "period $period was not printed"
        }
        lappend log "period $period $value"
    }
    lappend log "vcm $vcm" end
    join $log \n
}

# DEVICE
# The device command of the trim search: {*}$device CODE SETTLE AVERAGE.
# Each call leaves its deck, its ngspice log and its trim log in folder, and a
# line in calls.txt.
proc trimtransistors::device {folder code settle average} {
    variable calls
    variable shooting
    variable clockStart
    incr calls
    set lead [expr {max($clockStart, $settle - $shooting)}]
    set name [format "call%02d_code%02d" $calls $code]
    set deckPath [file join $folder $name.sp]
    set logPath [file join $folder $name.log]
    set timePath [file join $folder $name.time]

    set channel [open $deckPath w]
    puts $channel [deck $code $lead $average]
    close $channel

    if {[catch {exec /usr/bin/time -f "%U %S" -o $timePath ngspice -b $deckPath > $logPath 2>@1} message]} {
        error "ngspice failed for code $code: $message (see $logPath)"
    }
    set text [files::slurp $logPath]
    if {[catch {trim_log $text $code [expr {$shooting + $lead}] $average $::env(SIGNOFF_VCM)} log]} {
        error "code $code: $log (see $logPath)"
    }
    set channel [open [file join $folder $name.trim] w]
    puts $channel $log
    close $channel

    lassign [files::slurp $timePath] user system
    set channel [open [file join $folder calls.txt] a]
    puts $channel [format "call %d code %d settle %d average %d offset_mv %.4f cpu_s %.1f" $calls $code \
        [expr {$shooting + $lead}] $average [expr {1e3 * [trimsearch::read_log $log $code $average]}] \
        [expr {$user + $system}]]
    close $channel
    return $log
}

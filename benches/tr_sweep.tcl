#!/usr/bin/env tclsh
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here model spice.tcl]
source [file join $root lib measure.tcl]
source [file join $root lib biquad.tcl]

if {![info exists env(SIGNOFF_DIR)]} {
    error "SIGNOFF_DIR is not set"
}
set folder $env(SIGNOFF_DIR)

# Tones of 1 and 2 kHz share a common period of 1000 clock periods. The corner
# follows the 1 kHz gain almost alone (a 1% error at 2 kHz moves it by under
# 0.01%), so the second harmonic of the first tone does no harm. The 2 kHz
# tone is kept at half amplitude, because its difference with the first
# lands on 1 kHz.
set clock 1e6
set period 1000
set frequencies {1000.0 2000.0}
set amplitudes {0.2 0.1}

# The common period runs as four segments at once, each from the ideal
# steady state at its own start. Each records only the first half of its
# quarter, for half the CPU time, because the tones are known and 500 samples
# spread over the period read the corner within 0.04% of what 1,000 read.
set segments 4
set stride [expr {$period / $segments}]
set length [expr {$stride / 2}]

# SEGMENT START
# Segment k starts stride k clock periods into the common period, at n = stride k.
# Each tone lags by half a clock period, so that its phase is theta n in the
# middle of period n. The start holds the ideal equation's steady state one
# period before, vout = Im(P H z^-1) and v1 = Im(P H (1 - z^-1)) / k2 at
# z = e^(j theta), with each tone's phasor P = A e^(j theta n) turned to the
# segment's start.
proc segment_start {k coefficients} {
    global clock stride frequencies amplitudes
    dict with coefficients {}
    set n [expr {$stride * $k}]
    set a1 [expr {$k2 * $c + $k2 * $e - 2.0}]
    set a2 [expr {1.0 - $k2 * $e}]
    set phases {}
    set v1 0.0
    set out 0.0
    foreach frequency $frequencies amplitude $amplitudes {
        lappend phases [expr {360.0 * $frequency * ($n - 0.5) / $clock}]
        set theta [expr {2.0 * acos(-1) * $frequency / $clock}]
        set dre [expr {1.0 + $a1 * cos($theta) + $a2 * cos(2.0 * $theta)}]
        set dim [expr {-$a1 * sin($theta) - $a2 * sin(2.0 * $theta)}]
        set nre [expr {$g * $k2 * cos($theta)}]
        set nim [expr {-$g * $k2 * sin($theta)}]
        set hre [expr {($nre * $dre + $nim * $dim) / ($dre * $dre + $dim * $dim)}]
        set him [expr {($nim * $dre - $nre * $dim) / ($dre * $dre + $dim * $dim)}]
        set pre [expr {$amplitude * cos($theta * $n)}]
        set pim [expr {$amplitude * sin($theta * $n)}]
        set sre [expr {$pre * $hre - $pim * $him}]
        set sim [expr {$pre * $him + $pim * $hre}]
        set before [expr {$sim * cos($theta) - $sre * sin($theta)}]
        set out [expr {$out + $before}]
        set v1 [expr {$v1 + ($sim - $before) / $k2}]
    }
    dict create lowphase [lindex $phases 0] highphase [lindex $phases 1] v1 $v1 out $out
}

proc analysis_seconds {log} {
    if {![regexp {Total analysis time \(seconds\) = (\S+)} $log - seconds]} {
        error "ngspice printed no analysis time"
    }
    return $seconds
}

# REST STATE
# One shooting step from vcm, with the tones off
set deck [spice::deck benches/tr_sweep.sp [file join $folder rest] {} {rest 1}]
set log [spice::run $deck "rest done"]
set coefficients {}
foreach name {k2 g c e} {
    dict set coefficients $name [spice::printed $log $name]
}
set v1start [spice::printed $log v1start]
set outstart [spice::printed $log outstart]
puts "rest: ngspice analysis [format %.0f [analysis_seconds $log]] s"

# SEGMENTS
set decks {}
for {set k 0} {$k < $segments} {incr k} {
    set start [segment_start $k $coefficients]
    set parameters [dict create periods $length \
        flow [lindex $frequencies 0] fhigh [lindex $frequencies 1] \
        lowamp [lindex $amplitudes 0] highamp [lindex $amplitudes 1] \
        lowphase [format %.15g [dict get $start lowphase]] highphase [format %.15g [dict get $start highphase]] \
        v1init [format %.15g [expr {$v1start + [dict get $start v1]}]] \
        voutinit [format %.15g [expr {$outstart + [dict get $start out]}]]]
    lappend decks [spice::deck benches/tr_sweep.sp [file join $folder segment$k] {} $parameters]
}
set logs [spice::run_all $decks "periods = $length"]

set inputs {}
set outputs {}
set k 0
foreach deck $decks log $logs {
    puts "segment $k: ngspice analysis [format %.0f [analysis_seconds $log]] s"
    foreach name {source vout} list {inputs outputs} {
        set path [file join [file dirname $deck] segment_$name.txt]
        set samples [lindex [measure::read_columns $path] 1]
        if {[llength $samples] < $length} {
            error "$path holds [llength $samples] samples, fewer than $length"
        }
        lappend $list [lrange $samples 0 [expr {$length - 1}]]
    }
    incr k
}

# GAINS
# Each segment's start carries what is left of the offset's and the start's
# ringing. It dies at the poles of the ideal equation, so they are fitted
# with the tones, for each segment from its own start.
set fit [measure::segment_gains $inputs $outputs $stride $period {1 2} [biquad::modes [biquad::design]]]
lassign [dict get $fit gain] low high
puts "gain_1k_db = [format %.5f $low]"
puts "gain_2k_db = [format %.5f $high]"
puts "f3db_hz = [format %.2f [measure::f3db [lindex $frequencies 0] $low [lindex $frequencies 1] $high]]"
puts "fit_rms_uv = [format %.3f [expr {[dict get $fit rms] * 1e6}]]"

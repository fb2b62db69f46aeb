package require Tcl 8.6
source [file join [file dirname [info script]] .. .. lib measure.tcl]

namespace eval integrators {}

# RAMPS
# Each file holds time and value pairs for v1, vout, vin and the second
# output, sampled at the end of p1 of every period.
proc integrators::read_ramps {folder} {
    set ramps {}
    foreach ramp {1 2 3 4} {
        lassign [measure::read_columns [file join $folder ramp_$ramp.txt] 8] - v1 - vout - vin - out2
        if {[llength $v1] < 3} {
            error "ramp $ramp holds [llength $v1] samples"
        }
        lappend ramps [list $v1 $vout $vin $out2]
    }
    return $ramps
}

# FITS
# dv1 = g (vin - vcm) - c (vout' - vcm) - e (vout' - vout) + b1
# dout2 = k2 (v1 - vcm) - l2 (out2 - vcm) + b2
# where vout' is the level that vout reaches in p2 of the same period. The
# first integrator's leak is (g + c) / A1, about 1e-6, which ramps of this
# length cannot resolve, so it comes from OTA1's gain at DC instead.
proc integrators::fit {ramps vcm} {
    set first {}
    set second {}
    foreach ramp $ramps {
        lassign $ramp v1 vout vin out2
        for {set n 0} {$n + 1 < [llength $v1]} {incr n} {
            set next [expr {$n + 1}]
            lappend first [list \
                [expr {[lindex $v1 $next] - [lindex $v1 $n]}] \
                [expr {[lindex $vin $n] - $vcm}] \
                [expr {$vcm - [lindex $vout $next]}] \
                [expr {[lindex $vout $n] - [lindex $vout $next]}] \
                1.0]
            lappend second [list \
                [expr {[lindex $out2 $next] - [lindex $out2 $n]}] \
                [expr {[lindex $v1 $n] - $vcm}] \
                [expr {$vcm - [lindex $out2 $n]}] \
                1.0]
        }
    }
    set fit1 [measure::linfit $first]
    set fit2 [measure::linfit $second]
    lassign $fit1 g c e b1
    lassign $fit2 k2 l2 b2
    dict create g $g c $c e $e b1 $b1 k2 $k2 l2 $l2 b2 $b2 \
        rms1 [measure::fit_rms $first $fit1] rms2 [measure::fit_rms $second $fit2]
}

# FIRST INTEGRATOR LEAK
# S1 sits at vcm - (v1 - vcm) / A1, and G and C carry that into D once a
# period, so l1 = (g + c) / A1.
proc integrators::leak {g c gain} {
    if {![string is double -strict $gain] || [string match -nocase *n* $gain] || $gain <= 1} {
        error "OTA1 gain '$gain' is not a gain"
    }
    expr {($g + $c) / $gain}
}

# FLAT RUN
# vin and vout at vcm, so each step is the offset less the leak.
proc integrators::offsets {path vcm coefficients} {
    lassign [measure::read_columns $path 4] - v1 - out2
    if {[llength $v1] < 2} {
        error "$path holds [llength $v1] samples"
    }
    dict with coefficients {}
    set sum1 0.0
    set sum2 0.0
    set steps [expr {[llength $v1] - 1}]
    for {set n 0} {$n < $steps} {incr n} {
        set next [expr {$n + 1}]
        set sum1 [expr {$sum1 + [lindex $v1 $next] - [lindex $v1 $n] + $l1 * ([lindex $v1 $n] - $vcm)}]
        set sum2 [expr {$sum2 + [lindex $out2 $next] - [lindex $out2 $n]
            - $k2 * ([lindex $v1 $n] - $vcm) + $l2 * ([lindex $out2 $n] - $vcm)}]
    }
    dict create b1 [expr {$sum1 / $steps}] b2 [expr {$sum2 / $steps}]
}

# TRIM SHAPE
# OTA1's offset at each of the 64 codes, from the lines 'offset CODE VALUE'.
proc integrators::trim_offsets {text} {
    set offsets [dict create]
    foreach {- code value} [regexp -all -inline -line {^offset (\S+) (\S+)\s*$} $text] {
        if {![string is integer -strict $code] || $code < 0 || $code > 63} {
            error "'$code' is not a trim code"
        }
        if {![string is double -strict $value] || [string match -nocase *n* $value]} {
            error "offset of code $code '$value' is not a number"
        }
        if {[dict exists $offsets $code]} {
            error "code $code given twice"
        }
        dict set offsets $code $value
    }
    set list {}
    for {set code 0} {$code < 64} {incr code} {
        if {![dict exists $offsets $code]} {
            error "no offset for code $code"
        }
        lappend list [dict get $offsets $code]
    }
    return $list
}

# B1 BY CODE
# S1 sits at vcm plus OTA1's offset, and G and C each carry that offset into
# D once a period, so a change of offset moves b1 by (g + c) times itself.
proc integrators::b1_codes {b1 g c trim} {
    set middle [lindex $trim 32]
    lmap offset $trim {expr {$b1 + ($g + $c) * ($offset - $middle)}}
}

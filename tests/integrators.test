package require tcltest 2
namespace import ::tcltest::*
source [file join $::projectRoot benches model integrators.tcl]

set folder [file join $::projectRoot build tests integrators]
file mkdir $folder
set vcm 0.9
set known {g 0.0063 c 0.0062 e 1.41 l1 2.0e-4 b1 3.0e-6 k2 0.00624 l2 5.0e-5 b2 -2.0e-6}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Ramps that obey the fitted equations exactly, in the columns that
# wrdata writes (time and value for v1, vout, vin and the second output).
proc writeRamps {coefficients} {
    dict with coefficients {}
    set vcm $::vcm
    set runs {{0.1 0 0 0.1 -0.1} {0 0.1 0 -0.1 0.1} {-0.1 -0.05 0.005 0.1 0.07} {0 0.05 -0.005 -0.1 -0.07}}
    set index 1
    foreach run $runs {
        lassign $run inlevel outlevel outrate v1 out2
        set lines {}
        for {set n 0} {$n < 7} {incr n} {
            set vout [expr {$outlevel + $outrate * $n}]
            set time [expr {2.45e-6 + $n * 1e-6}]
            lappend lines [format "%.6e %.12e %.6e %.12e %.6e %.12e %.6e %.12e" $time [expr {$vcm + $v1}] \
                $time [expr {$vcm + $vout}] $time [expr {$vcm + $inlevel}] $time [expr {$vcm + $out2}]]
            set next [expr {$outlevel + $outrate * ($n + 1)}]
            set out2Next [expr {$out2 + $k2 * $v1 - $l2 * $out2 + $b2}]
            set v1 [expr {$v1 + $g * $inlevel - $c * $next - $e * ($next - $vout) - $l1 * $v1 + $b1}]
            set out2 $out2Next
        }
        set channel [open [file join $::folder ramp_$index.txt] w]
        puts $channel [join $lines \n]
        close $channel
        incr index
    }
}

# FITS
test fit-known {ramps made from known coefficients fit back to them} -body {
    writeRamps [dict replace $known l1 0.0]
    set fit [integrators::fit [integrators::read_ramps $folder] $vcm]
    set result {}
    foreach name {g c e b1 k2 l2 b2} {
        lappend result $name [near [dict get $fit $name] [dict get $known $name] \
            [expr {1e-6 * abs([dict get $known $name]) + 1e-12}]]
    }
    return $result
} -result {g 1 c 1 e 1 b1 1 k2 1 l2 1 b2 1}

test fit-signs {offsets of the other sign fit back with their sign} -body {
    set flipped [dict replace $known b1 -3.0e-6 b2 2.0e-6 l1 0.0]
    writeRamps $flipped
    set fit [integrators::fit [integrators::read_ramps $folder] $vcm]
    list [format %.2f [expr {[dict get $fit b1] * 1e6}]] [format %.2f [expr {[dict get $fit b2] * 1e6}]]
} -result {-3.00 2.00}

test fit-garbled {a ramp with a value that is not a number fails} -body {
    writeRamps $known
    set path [file join $folder ramp_3.txt]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set channel [open $path w]
    puts $channel [string map {e-01 e-0x} $text]
    close $channel
    integrators::read_ramps $folder
} -returnCodes error -match glob -result {*is not a number}

test fit-missing {a missing ramp fails} -body {
    writeRamps $known
    file delete [file join $folder ramp_4.txt]
    integrators::read_ramps $folder
} -returnCodes error -match glob -result {no data file*ramp_4.txt}

test leak-known {the leak is (g + c) / A1} -body {
    format %.4g [integrators::leak 0.006 0.004 1e4]
} -result 1e-06

test leak-garbled {a gain that is not a number fails} -body {
    integrators::leak 0.006 0.004 nan
} -returnCodes error -result {OTA1 gain 'nan' is not a gain}

# FLAT RUN
test offsets-known {steps of a flat run give b1 and b2 with the leaks taken out} -body {
    dict with known {}
    set v1 0.001
    set out2 -0.002
    set lines {}
    for {set n 0} {$n < 3} {incr n} {
        lappend lines [format "0 %.12e 0 %.12e" [expr {$vcm + $v1}] [expr {$vcm + $out2}]]
        set out2Next [expr {$out2 + $k2 * $v1 - $l2 * $out2 + $b2}]
        set v1 [expr {$v1 - $l1 * $v1 + $b1}]
        set out2 $out2Next
    }
    set path [file join $folder flat.txt]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    set offsets [integrators::offsets $path $vcm $known]
    list [format %.4f [expr {[dict get $offsets b1] * 1e6}]] [format %.4f [expr {[dict get $offsets b2] * 1e6}]]
} -result {3.0000 -2.0000}

test offsets-short {a flat run of one sample fails} -body {
    set path [file join $folder flat_short.txt]
    set channel [open $path w]
    puts $channel "0 0.9 0 0.9"
    close $channel
    integrators::offsets $path $vcm $known
} -returnCodes error -match glob -result {*holds 1 samples}

# TRIM SHAPE
proc trimLog {skip {extra {}}} {
    set lines {}
    for {set code 0} {$code < 64} {incr code} {
        if {$code != $skip} {
            lappend lines "offset $code [expr {(32 - $code) * 2.5e-4}]"
        }
    }
    join [concat {{Doing analysis at TEMP = 27}} $lines $extra] \n
}

test trim-known {64 offsets in code order, and b1 moves by (g + c) times the offset change} -body {
    set trim [integrators::trim_offsets [trimLog -1]]
    set b1 [integrators::b1_codes 1e-6 0.006 0.004 $trim]
    list [llength $trim] [lindex $trim 0] [format %.3e [lindex $b1 0]] [format %.3e [lindex $b1 32]] \
        [format %.3e [lindex $b1 63]]
} -result {64 0.008 8.100e-05 1.000e-06 -7.650e-05}

test trim-missing {a missing code fails} -body {
    integrators::trim_offsets [trimLog 17]
} -returnCodes error -result {no offset for code 17}

test trim-twice {a code given twice fails} -body {
    integrators::trim_offsets [trimLog -1 {{offset 5 0.1}}]
} -returnCodes error -result {code 5 given twice}

test trim-garbled {an offset that is not a number fails} -body {
    integrators::trim_offsets [trimLog 9 {{offset 9 1.2.3}}]
} -returnCodes error -result {offset of code 9 '1.2.3' is not a number}

cleanupTests

package require tcltest 2
namespace import ::tcltest::*
source [file join $::projectRoot lib biquad.tcl]

set design {G 1 C 1 E 225 D 159 C1a 2 C1b 1 C1c 13 B 20}

test coefficients-design {the plan's counts give k2 = 1/160 and c = g = 1/159} -body {
    set k [biquad::coefficients $design]
    list [expr {abs([dict get $k k2] - 1.0 / 160) < 1e-15}] [expr {[dict get $k g] == [dict get $k c]}]
} -result {1 1}

test coefficients-drawn {the committed counts with the drawn wiring on x give k2 within 0.1% of 1/160} -body {
    expr {abs([dict get [biquad::design] k2] * 160 - 1.0) < 1e-3}
} -result 1

test gain-dc {unit DC gain for G = C} -body {
    expr {abs([biquad::gain_db [biquad::coefficients $design] 0.0 1e6]) < 1e-9}
} -result 1

test gain-dc-ratio {G of 2 units gives +6.02 dB, not -6.02} -body {
    set counts [dict replace $design G 2]
    expr {abs([biquad::gain_db [biquad::coefficients $counts] 0.0 1e6] - 20 * log10(2)) < 1e-9}
} -result 1

test f3db-design {the plan's counts give 1000.4 Hz} -body {
    format %.1f [biquad::f3db [biquad::coefficients $design] 1e6]
} -result 1000.4

test f3db-clock {doubling the clock doubles the corner} -body {
    set k [biquad::coefficients $design]
    expr {abs([biquad::f3db $k 2e6] / [biquad::f3db $k 1e6] - 2.0) < 1e-3}
} -result 1

test attenuation-10k {at least 38 dB down at 10 kHz} -body {
    format %.1f [biquad::gain_db [biquad::coefficients $design] 1e4 1e6]
} -result -40.0

test modes-design {the poles lie at radius 0.995568 and 4.4445 mrad a period} -body {
    lassign [lindex [biquad::modes [biquad::coefficients $design]] 0] radius angle
    list [format %.6f $radius] [format %.4f [expr {$angle * 1e3}]]
} -result {0.995568 4.4445}

test modes-damping {a larger E damps faster} -body {
    set slow [lindex [biquad::modes [biquad::coefficients $design]] 0 0]
    set fast [lindex [biquad::modes [biquad::coefficients [dict replace $design E 300]]] 0 0]
    expr {$fast < $slow}
} -result 1

test modes-real {real poles fail} -body {
    biquad::modes [biquad::coefficients [dict replace $design E 2000]]
} -returnCodes error -match glob -result {*not a complex pair}

test counts-missing {a missing count fails} -body {
    biquad::coefficients {G 1 C 1}
} -returnCodes error -match glob -result {no count for *}

cleanupTests

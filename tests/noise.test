package require tcltest 2
namespace import ::tcltest::*
source [file join $::projectRoot lib noise.tcl]

set design [biquad::coefficients {G 1 C 1 E 225 D 159 C1a 2 C1b 1 C1c 13 B 20}]
set split {C1a 2 C1b 1 C1c 13}

test input-known {G and C at 0.1 pF give about 17 uV in a 1 kHz band at 27 C} -body {
    set terms [noise::sampled $design $split 1e6 1e3 1e-13 27]
    format %.1f [expr {sqrt([dict get $terms input]) * 1e6}]
} -result 17.0

test split-known {C1b of one unit through 1/8 gives about 51 uV at 27 C} -body {
    set terms [noise::sampled $design $split 1e6 1e3 1e-13 27]
    format %.1f [expr {sqrt([dict get $terms split]) * 1e6}]
} -result 50.8

test split-scaled {four times every split count quarters the split variance} -body {
    set one [dict get [noise::sampled $design $split 1e6 1e3 1e-13 27] split]
    set four [dict get [noise::sampled $design {C1a 8 C1b 4 C1c 52} 1e6 1e3 1e-13 27] split]
    expr {abs($one / $four - 4.0) < 1e-9}
} -result 1

test split-missing {a split with no C1c fails} -body {
    noise::sampled $design {C1a 2 C1b 1} 1e6 1e3 1e-13 27
} -returnCodes error -match glob -result {no count for C1c}

test input-unit {twice the unit halves the variance} -body {
    set small [dict get [noise::sampled $design $split 1e6 1e3 1e-13 27] input]
    set large [dict get [noise::sampled $design $split 1e6 1e3 2e-13 27] input]
    expr {abs($small / $large - 2.0) < 1e-9}
} -result 1

test split-shaped {the split term is shaped by 1 - z^-1, so it falls faster than the input term with the band} -body {
    set narrow [noise::sampled $design $split 1e6 2e2 1e-13 27]
    set wide [noise::sampled $design $split 1e6 1e3 1e-13 27]
    expr {[dict get $narrow split] / [dict get $wide split] < [dict get $narrow input] / [dict get $wide input]}
} -result 1

test temperature {hot is noisier than cold} -body {
    expr {[dict get [noise::sampled $design $split 1e6 1e3 1e-13 85] input] > [dict get [noise::sampled $design $split 1e6 1e3 1e-13 -40] input]}
} -result 1

test garbled {a garbled temperature fails} -body {
    noise::sampled $design $split 1e6 1e3 1e-13 warm
} -returnCodes error -match glob -result {*not a number}

test band {a band above half the clock fails} -body {
    noise::sampled $design $split 1e6 6e5 1e-13 27
} -returnCodes error -match glob -result {need a positive unit*}

# OTA NOISE
proc flat {density top} {
    set frequencies {}
    set densities {}
    for {set index 0} {$index <= 200} {incr index} {
        lappend frequencies [expr {pow(10, $index * log10($top) / 200.0)}]
        lappend densities $density
    }
    list $frequencies $densities
}

test ota-flat {a flat density below the band reaches vout through |H|^2, about 867 Hz of it} -body {
    lassign [flat 1e-14 1e3] frequencies densities
    set variance [noise::ota $design 1e6 1e3 $frequencies $densities 1.0 0]
    expr {abs($variance / 1e-14 - 866.0) < 5.0}
} -result 1

test ota-gain {a gain of 2 quadruples the variance} -body {
    lassign [flat 1e-14 1e5] frequencies densities
    set one [noise::ota $design 1e6 1e3 $frequencies $densities 1.0 0]
    set two [noise::ota $design 1e6 1e3 $frequencies $densities 2.0 0]
    expr {abs($two / $one - 4.0) < 1e-9}
} -result 1

test ota-shaped {noise entering at v1 is shaped down in band} -body {
    lassign [flat 1e-14 1e3] frequencies densities
    expr {[noise::ota $design 1e6 1e3 $frequencies $densities 1.0 1] < 0.5 * [noise::ota $design 1e6 1e3 $frequencies $densities 1.0 0]}
} -result 1

test ota-order {falling frequencies fail} -body {
    noise::ota $design 1e6 1e3 {10 5} {1e-14 1e-14} 1.0 0
} -returnCodes error -result {frequencies must rise}

test ota-lengths {unequal lists fail} -body {
    noise::ota $design 1e6 1e3 {1 10 100} {1e-14 1e-14} 1.0 0
} -returnCodes error -match glob -result {need matching*}

cleanupTests

package require Tcl 8.6
package provide noise 1.0
source [file join [file dirname [info script]] biquad.tcl]

namespace eval noise {
    variable boltzmann 1.380649e-23
}

# SAMPLED NOISE IN BAND
# Output variance (V^2) from 0 to band of the sampled kT/C terms, which .noise
# cannot see:
#   G and C: four charge samples of kT u a period at S1, white at the input
#   C1b: two charge samples of kT C1b a period into B, seen at v1 through
#        C1a C1b / (C1a + C1b + C1c) and reaching vout through H(z) (1 - z^-1) / g
# split holds the unit counts C1a, C1b and C1c.
proc noise::sampled {coefficients split clock band unit celsius {points 2000}} {
    variable boltzmann
    foreach value [list $clock $band $unit $celsius] {
        if {![string is double -strict $value]} {
            error "'$value' is not a number"
        }
    }
    if {$unit <= 0 || $band <= 0 || $band >= $clock / 2.0} {
        error "need a positive unit and a band below half the clock"
    }
    set kt [expr {$boltzmann * ($celsius + 273.15)}]
    set inputVariance [expr {4.0 * $kt / $unit}]
    foreach name {C1a C1b C1c} {
        if {![dict exists $split $name] || ![string is double -strict [dict get $split $name]]} {
            error "no count for $name"
        }
    }
    dict with split {}
    set share [expr {double($C1a) * $C1b / ($C1a + $C1b + $C1c) * $unit}]
    set splitVariance [expr {2.0 * $kt * $C1b * $unit / pow($share, 2)}]
    set g [dict get $coefficients g]
    set pi [expr {acos(-1)}]

    set inputSum 0.0
    set splitSum 0.0
    set width [expr {double($band) / $points}]
    for {set index 0} {$index <= $points} {incr index} {
        set frequency [expr {$index * $width}]
        set weight [expr {($index == 0 || $index == $points) ? 0.5 : 1.0}]
        set power [expr {pow(10.0, [biquad::gain_db $coefficients $frequency $clock] / 10.0)}]
        set shaping [expr {pow(2.0 * sin($pi * $frequency / $clock) / $g, 2)}]
        set inputSum [expr {$inputSum + $weight * $power}]
        set splitSum [expr {$splitSum + $weight * $power * $shaping}]
    }
    set density [expr {2.0 / $clock}]
    dict create \
        input [expr {$inputVariance * $density * $inputSum * $width}] \
        split [expr {$splitVariance * $density * $splitSum * $width}]
}

# WEIGHT TO VOUT
# Power gain from an OTA's input to vout at one frequency: gain^2 |H|^2, and
# with shaped the OTA enters at v1 and also passes (1 - z^-1) / g.
proc noise::weight {coefficients clock gain shaped frequency} {
    set value [expr {$gain * $gain * pow(10.0, [biquad::gain_db $coefficients $frequency $clock] / 10.0)}]
    if {$shaped} {
        set value [expr {$value * pow(2.0 * sin(acos(-1) * $frequency / $clock) / [dict get $coefficients g], 2)}]
    }
    return $value
}

# OTA NOISE IN BAND
# Output variance (V^2) from an OTA's noise density (V^2/Hz at the points
# given, from .noise). Below band the density reaches vout as it stands. The
# rest is sampled and folds flat into 0 to half the clock.
proc noise::ota {coefficients clock band frequencies densities gain shaped {points 2000}} {
    if {[llength $frequencies] != [llength $densities] || [llength $frequencies] < 2} {
        error "need matching frequency and density lists"
    }
    set weigh [list noise::weight $coefficients $clock $gain $shaped]

    # direct part below band, folded part above
    set direct 0.0
    set folded 0.0
    for {set index 1} {$index < [llength $frequencies]} {incr index} {
        set f0 [lindex $frequencies [expr {$index - 1}]]
        set f1 [lindex $frequencies $index]
        set s0 [lindex $densities [expr {$index - 1}]]
        set s1 [lindex $densities $index]
        if {$f1 <= $f0} {
            error "frequencies must rise"
        }
        if {$f1 <= $band} {
            set direct [expr {$direct + 0.5 * ($s0 * [{*}$weigh $f0] + $s1 * [{*}$weigh $f1]) * ($f1 - $f0)}]
        } else {
            set folded [expr {$folded + 0.5 * ($s0 + $s1) * ($f1 - $f0)}]
        }
    }

    # flat folded density weighted over the band
    set sum 0.0
    set width [expr {double($band) / $points}]
    for {set index 0} {$index <= $points} {incr index} {
        set share [expr {($index == 0 || $index == $points) ? 0.5 : 1.0}]
        set sum [expr {$sum + $share * [{*}$weigh [expr {$index * $width}]]}]
    }
    expr {$direct + $folded * 2.0 / $clock * $sum * $width}
}

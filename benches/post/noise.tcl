#!/usr/bin/env tclsh
# Post-processing of benches/noise.sp: the in-band output noise estimate.
source [file join [file dirname [info script]] .. .. lib noise.tcl]
source [file join [file dirname [info script]] .. .. lib measure.tcl]

set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
if {![info exists env(SIGNOFF_TEMP)]} {
    error "SIGNOFF_TEMP is not set"
}
set clock 1e6
set band 1e3
set unit 1e-13
set counts $biquad::units
set coefficients [biquad::design]
set split [dict filter $counts key C1?]

# OTA1 reaches vout as (1 + G/C) times its input. OTA2 reaches v1 as
# (C1a + C1b + C1c) / C1a times its input, and vout through the shaping of v1.
lassign [measure::read_columns [file join $folder noise_ota1.txt]] frequencies densities
set ota1 [noise::ota $coefficients $clock $band $frequencies $densities 2.0 0]
lassign [measure::read_columns [file join $folder noise_ota2.txt]] frequencies densities
set ota2Gain [expr {double([dict get $counts C1a] + [dict get $counts C1b] + [dict get $counts C1c]) / [dict get $counts C1a]}]
set ota2 [noise::ota $coefficients $clock $band $frequencies $densities $ota2Gain 1]
set sampled [noise::sampled $coefficients $split $clock $band $unit $env(SIGNOFF_TEMP)]
set total [expr {$ota1 + $ota2 + [dict get $sampled input] + [dict get $sampled split]}]

foreach {name variance} [list ota1_uv $ota1 ota2_uv $ota2 ktc_input_uv [dict get $sampled input] \
        ktc_split_uv [dict get $sampled split] inband_uv $total] {
    puts "$name = [format %.2f [expr {sqrt($variance) * 1e6}]]"
}

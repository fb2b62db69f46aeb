package require Tcl 8.6
source [file join [file dirname [info script]] spice.tcl]
source [file join [file dirname [info script]] integrators.tcl]
source [file join [file dirname [info script]] .. .. lib model.tcl]

namespace eval blocks {}

proc blocks::figure {name value {format %.4f}} {
    puts "$name = [format $format $value]"
}

proc blocks::label {temperature} {
    string map {- m} $temperature
}

# COEFFICIENTS
# Ramps of both integrators at the corner's own temperature.
proc blocks::coefficients {folder vcm} {
    set deck [spice::deck benches/model/integrators.sp [file join $folder integrators] {}]
    spice::run $deck "ramps = 4"
    set fit [integrators::fit [integrators::read_ramps [file join $folder integrators]] $vcm]
    foreach name {g c e k2 l2} {
        figure $name [dict get $fit $name] %.7g
    }
    figure ramp_b1_uv [expr {[dict get $fit b1] * 1e6}] %.4g
    figure ramp_b2_uv [expr {[dict get $fit b2] * 1e6}] %.4g
    figure fit1_rms_uv [expr {[dict get $fit rms1] * 1e6}] %.3f
    figure fit2_rms_uv [expr {[dict get $fit rms2] * 1e6}] %.3f
    return $fit
}

# PARAMETER FILE AT ONE TEMPERATURE
# Offsets from a flat run and the trim's code shape from OTA1 at DC, at the
# corner's process and supply. Empty temperature keeps the corner's own.
proc blocks::parameters {folder vcm fit temperature} {
    set name [expr {$temperature eq "" ? "corner" : [label $temperature]}]
    set deck [spice::deck benches/model/trim.sp [file join $folder trim_$name] $temperature]
    set log [spice::run $deck "codes = 64"]
    puts "trim, $name: devices at [spice::printed $log temp_c] C,\
        OTA1 input threshold [format %.1f [spice::printed $log vth_mv]] mV"
    set trim [integrators::trim_offsets $log]
    set gain [spice::printed $log ota1_gain]
    dict set fit l1 [integrators::leak [dict get $fit g] [dict get $fit c] $gain]

    set deck [spice::deck benches/model/offsets.sp [file join $folder offsets_$name] $temperature]
    set log [spice::run $deck "steps = 1"]
    puts "offsets, $name: devices at [spice::printed $log temp_c] C,\
        OTA1 input threshold [format %.1f [spice::printed $log vth_mv]] mV"
    set offsets [integrators::offsets [file join $folder offsets_$name flat.txt] $vcm $fit]

    figure ota1_gain_${name}_db [expr {20.0 * log10($gain)}] %.2f
    figure l1_${name} [dict get $fit l1] %.4g
    figure b1_${name}_uv [expr {[dict get $offsets b1] * 1e6}] %.4g
    figure b2_${name}_uv [expr {[dict get $offsets b2] * 1e6}] %.4g
    figure ota1_trim_step_${name}_uv [expr {([lindex $trim 63] - [lindex $trim 0]) / 63.0 * 1e6}] %.4g
    set parameters [dict merge [dict filter $fit key g c e l1 k2 l2] \
        [dict create vcm $vcm b2 [dict get $offsets b2]] \
        [dict create b1 [integrators::b1_codes [dict get $offsets b1] \
            [dict get $fit g] [dict get $fit c] $trim]]]
    set path [file join $folder model_$name.params]
    model::write_parameters $path $parameters
    return $path
}

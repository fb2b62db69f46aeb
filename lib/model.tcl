package require Tcl 8.6
package provide model 1.0

namespace eval model {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable scalars {vcm g c e l1 k2 l2 b2}
    # The pole pair dies by exp(-27) over this many periods, so a device run
    # from vcm is at rest when it starts to average.
    variable restPeriods 6000
    # temperature label of each sign-off corner's parameter file
    variable corner_labels {tt 27 ss_cold m40 ff_hot 85}
}

# PARAMETER FILE
# parameters: dict of the scalars and b1, a list of 64 offsets by code.
proc model::write_parameters {path parameters} {
    variable scalars
    set lines {}
    foreach name $scalars {
        if {![dict exists $parameters $name]} {
            error "no $name for the parameter file"
        }
        set value [dict get $parameters $name]
        if {![string is double -strict $value]} {
            error "$name '$value' is not a number"
        }
        lappend lines [format "%s %.12g" $name $value]
    }
    if {![dict exists $parameters b1] || [llength [dict get $parameters b1]] != 64} {
        error "b1 needs 64 codes"
    }
    set code 0
    foreach value [dict get $parameters b1] {
        if {![string is double -strict $value]} {
            error "b1 of code $code '$value' is not a number"
        }
        lappend lines [format "b1 %d %.12g" $code $value]
        incr code
    }
    lappend lines end
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# COMPILE
proc model::compile {folder} {
    variable root
    set image [file join $folder model.vvp]
    exec iverilog -g2012 -o $image \
        [file join $root model mulberry_lowpass.sv] [file join $root model model_tb.sv] 2>@1
    return $image
}

# RUN
# vins: vin in volts, one a period. start: {v1 vout} or empty for vcm.
# Returns {v1 vout} after each period.
proc model::run {image parameters vins {code 32} {start {}}} {
    set folder [file dirname $image]
    set stimulus [file join $folder stimulus.txt]
    set log [file join $folder model.log]
    set channel [open $stimulus w]
    if {[llength $start] == 2} {
        puts $channel "start [lindex $start 0] [lindex $start 1]"
    }
    puts $channel [join $vins \n]
    close $channel
    file delete $log
    if {[catch {exec vvp -n $image +parameters=$parameters +stimulus=$stimulus +log=$log +code=$code} output]} {
        error "model run failed: $output"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    read_log $text [llength $vins]
}

# MODEL LOG
proc model::read_log {text periods} {
    set states {}
    set expected 1
    set ended 0
    foreach line [split [string trim $text] \n] {
        if {$ended} {
            error "text after 'end': $line"
        }
        if {$line eq "end"} {
            set ended 1
            continue
        }
        if {[llength $line] != 4 || [lindex $line 0] ne "period" || [lindex $line 1] != $expected} {
            error "expected 'period $expected V1 VOUT': $line"
        }
        lassign $line - - v1 vout
        foreach value [list $v1 $vout] {
            if {![string is double -strict $value] || [string match -nocase *n* $value]} {
                error "'$value' is not a number: $line"
            }
        }
        lappend states [list $v1 $vout]
        incr expected
    }
    if {!$ended} {
        error "model log has no 'end'"
    }
    if {[llength $states] != $periods} {
        error "model log holds [llength $states] periods, not $periods"
    }
    return $states
}

# TRIM DEVICE
# The command prefix that trimsearch calls as DEVICE CODE SETTLE AVERAGE. A
# cycle-level model holds vout for a whole period, so each period's average
# is its vout. It settles for as long as the pole pair needs, and says so.
proc model::device {image parameters vcm code settle average} {
    variable restPeriods
    set periods [expr {max($settle, $restPeriods)}]
    set states [run $image $parameters [lrepeat [expr {$periods + $average}] $vcm] $code]
    set lines [list "code $code" "settle $periods"]
    set index 1
    foreach state [lrange $states $periods end] {
        lappend lines "period $index [lindex $state 1]"
        incr index
    }
    lappend lines "vcm $vcm" end
    join $lines \n
}

# WORST OFFSET
# Largest magnitude of a list of offsets, in the unit given.
proc model::worst_offset {offsets} {
    if {[llength $offsets] == 0} {
        error "no offsets"
    }
    set worst 0.0
    foreach value $offsets {
        if {![string is double -strict $value] || [string match -nocase *n* $value]} {
            error "'$value' is not a number"
        }
        set worst [expr {max($worst, abs($value))}]
    }
    return $worst
}

# STEP ERROR
# Largest difference of two runs of equal length, as a share of the step.
proc model::step_error_pct {transistor model height} {
    if {[llength $transistor] != [llength $model] || [llength $model] == 0} {
        error "runs of [llength $transistor] and [llength $model] periods do not pair"
    }
    if {![string is double -strict $height] || $height == 0} {
        error "step height '$height' is not a non-zero number"
    }
    set worst 0.0
    foreach a $transistor b $model {
        foreach value [list $a $b] {
            if {![string is double -strict $value] || [string match -nocase *n* $value]} {
                error "'$value' is not a number"
            }
        }
        set worst [expr {max($worst, abs($a - $b))}]
    }
    expr {$worst / abs($height) * 100.0}
}

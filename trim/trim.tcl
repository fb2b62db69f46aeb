package require Tcl 8.6
package provide trimsearch 1.0

namespace eval trimsearch {
    namespace export read_log run best
}

# NUMBERS
# Plain decimal numbers only, because Tcl also takes nan, inf and hex as doubles.
proc trimsearch::number {text} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text
}

proc trimsearch::count {text} {
    regexp {^(0|[1-9][0-9]*)$} $text
}

# LOG
# The records come in a fixed order: code, settle, the periods from 1 up,
# vcm and end. Returns a dict with offset (volts) and settle (periods).
proc trimsearch::parse_log {text code average} {
    if {![count $code] || $code > 63} {
        error "code '$code' is not a six-bit code"
    }
    if {![count $average] || $average < 1} {
        error "average '$average' is not a count of periods"
    }
    set lines [split [string trimright $text \n] \n]
    if {[llength $lines] == 0 || [lindex $lines 0] eq ""} {
        error "empty log"
    }
    set expected [list code settle]
    for {set period 1} {$period <= $average} {incr period} {
        lappend expected "period $period"
    }
    lappend expected vcm end
    set sum 0.0
    foreach record $expected {
        set lines [lassign $lines line]
        if {$line eq ""} {
            error "log ends early: no $record record"
        }
        set fields [regexp -all -inline {\S+} $line]
        set label [lrange $fields 0 end-1]
        set value [lindex $fields end]
        if {$record eq "end"} {
            if {$line ne "end"} {
                error "log ends early: '$line' in place of end"
            }
            continue
        }
        if {$label ne $record} {
            error "'$line' in place of the $record record"
        }
        switch -- $record {
            code {
                if {![count $value] || $value != $code} {
                    error "log is for code '$value', not $code"
                }
            }
            settle {
                if {![count $value]} {
                    error "settle '$value' is not a count of periods"
                }
                set settle $value
            }
            vcm {
                if {![number $value]} {
                    error "vcm '$value' is not a number"
                }
                set vcm $value
            }
            default {
                if {![number $value]} {
                    error "$record value '$value' is not a number"
                }
                set sum [expr {$sum + $value}]
            }
        }
    }
    if {[llength $lines] > 0} {
        error "log goes on past its end: '[lindex $lines 0]'"
    }
    dict create offset [expr {$sum / $average - $vcm}] settle $settle
}

proc trimsearch::read_log {text code average} {
    dict get [parse_log $text $code $average] offset
}

# PICK
# The code with the smallest |offset| among those measured, ties to the lower
# code. measured is a dict of code and offset.
proc trimsearch::best {measured} {
    if {[dict size $measured] == 0} {
        error "no code was measured"
    }
    set kept ""
    dict for {code offset} $measured {
        if {$kept eq "" || abs($offset) < abs([dict get $measured $kept])
                || (abs($offset) == abs([dict get $measured $kept]) && $code < $kept)} {
            set kept $code
        }
    }
    return $kept
}

# SEARCH
proc trimsearch::run {device args} {
    set options [dict create -settle 40 -average 8 -slope negative]
    if {[llength $args] % 2} {
        error "options come in pairs: $args"
    }
    foreach {name value} $args {
        if {![dict exists $options $name]} {
            error "unknown option '$name', expected -settle, -average or -slope"
        }
        dict set options $name $value
    }
    set settle [dict get $options -settle]
    set average [dict get $options -average]
    set slope [dict get $options -slope]
    if {![count $settle]} {
        error "settle '$settle' is not a count of periods"
    }
    if {![count $average] || $average < 1} {
        error "average '$average' is not a count of periods"
    }
    if {$slope ni {negative positive}} {
        error "slope '$slope' is neither negative nor positive"
    }

    set state [dict create measured {} steps 0 periods 0]
    set before [Measure $device $settle $average 32 state]
    set low [Measure $device $settle $average 0 state]
    set high [Measure $device $settle $average 63 state]

    # ends against the expected slope
    if {$high == $low} {
        error "codes 0 and 63 give the same offset, so the trim has no slope"
    }
    set sign [expr {$slope eq "negative" ? -1 : 1}]
    if {($high - $low) * $sign < 0} {
        error "trim sign is reversed: the offset goes from [Millivolts $low] mV at code 0\
            to [Millivolts $high] mV at code 63, against a $slope slope"
    }

    # binary search from the top bit
    # A bit is kept while the trial code still leaves the offset on the side
    # that a higher code moves towards zero.
    set code 0
    for {set bit 5} {$bit >= 0} {incr bit -1} {
        set trial [expr {$code | (1 << $bit)}]
        set offset [Measure $device $settle $average $trial state]
        if {$offset * $sign < 0} {
            set code $trial
        }
    }

    set kept [best [dict get $state measured]]
    dict create \
        code $kept \
        offset_before_mv [Millivolts $before] \
        offset_after_mv [Millivolts [dict get $state measured $kept]] \
        offset_low_mv [Millivolts $low] \
        offset_high_mv [Millivolts $high] \
        in_range [expr {$low * $high <= 0}] \
        steps [dict get $state steps] \
        periods [dict get $state periods]
}

# One device call for a code not measured yet.
proc trimsearch::Measure {device settle average code stateName} {
    upvar 1 $stateName state
    if {[dict exists $state measured $code]} {
        return [dict get $state measured $code]
    }
    set text [{*}$device $code $settle $average]
    set record [parse_log $text $code $average]
    if {[dict get $record settle] < $settle} {
        error "code $code settled [dict get $record settle] periods, fewer than the $settle asked"
    }
    set offset [dict get $record offset]
    dict set state measured $code $offset
    dict incr state steps
    dict incr state periods [expr {[dict get $record settle] + $average}]
    return $offset
}

proc trimsearch::Millivolts {volts} {
    expr {$volts * 1e3}
}

package require tcltest 2
namespace import ::tcltest::*
source [file join $::projectRoot lib files.tcl]
source [file join $::projectRoot trim trim.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc readCase {name} {
    files::slurp [file join $::projectRoot tests cases $name]
}

# TEST DEVICE
# Offsets in mV for the 64 codes come from a case file. Each period carries a
# ramp of 0.3 mV a period about the offset, so only the mean of the periods
# reads the offset. A fault changes the log that the device types out.
proc readOffsets {name} {
    set offsets [dict create]
    foreach line [split [readCase $name.txt] \n] {
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        lassign $line code offset
        dict set offsets $code $offset
    }
    if {[dict size $offsets] != 64} {
        error "$name has [dict size $offsets] codes, not 64"
    }
    return $offsets
}

proc testDevice {name fault code settle average} {
    incr ::deviceCalls
    set offset [expr {[dict get [readOffsets $name] $code] * 1e-3}]
    set lines [list "code $code"]
    switch -- $fault {
        short_settle {lappend lines "settle [expr {$settle - 1}]"}
        shooting {lappend lines "settle 46"}
        default {lappend lines "settle $settle"}
    }
    for {set period 1} {$period <= $average} {incr period} {
        set ramp [expr {($period - ($average + 1) / 2.0) * 0.3e-3}]
        lappend lines [format "period %d %.7f" $period [expr {0.9 + $offset + $ramp}]]
    }
    lappend lines "vcm 0.9" end
    switch -- $fault {
        truncated {set lines [lrange $lines 0 end-3]}
        garbled {lset lines 3 "period 2 0.90x1"}
        wrong_code {lset lines 0 "code [expr {$code ^ 1}]"}
    }
    join $lines \n
}

proc search {name args} {
    set ::deviceCalls 0
    trimsearch::run [list testDevice $name none] {*}$args
}

proc searchFault {name fault} {
    trimsearch::run [list testDevice $name $fault]
}

# READING A LOG
# trim_log_good.txt: the periods differ from 0.9030 V by +1.1, +0.5, 0, -0.4,
# -0.6, -0.1, +0.3 and -0.8 mV, which sum to zero, so the offset is 3.000 mV.
# Its first and last periods alone would read 4.1 and 2.2 mV.
test read-known {the offset is the mean of the periods less vcm} -body {
    near [trimsearch::read_log [readCase trim_log_good.txt] 37 8] 3.0e-3 1e-9
} -result 1

test read-truncated {a log cut after period 5 fails} -body {
    trimsearch::read_log [readCase trim_log_truncated.txt] 37 8
} -returnCodes error -match glob -result {*ends early*}

test read-no-end {a log with no end line fails} -body {
    set text [string trimright [readCase trim_log_good.txt] \n]
    trimsearch::read_log [string range $text 0 [string last \n $text]-1] 37 8
} -returnCodes error -match glob -result {*ends early*}

test read-garbled {a period value that is not a number fails} -body {
    trimsearch::read_log [readCase trim_log_garbled.txt] 37 8
} -returnCodes error -match glob -result {*period 4 value '0.90z26' is not a number*}

test read-nan {nan is refused as a value} -body {
    trimsearch::read_log [string map {0.9026 nan} [readCase trim_log_good.txt]] 37 8
} -returnCodes error -match glob -result {*not a number*}

test read-missing-period {a missing period fails} -body {
    trimsearch::read_log [string map {"period 3 0.9030\n" ""} [readCase trim_log_good.txt]] 37 8
} -returnCodes error -match glob -result {*'period 4 0.9026' in place of the period 3 record*}

test read-period-order {periods out of order fail} -body {
    trimsearch::read_log [string map {"period 3" "period 4" "period 4" "period 3"} \
        [readCase trim_log_good.txt]] 37 8
} -returnCodes error -match glob -result {*in place of the period 3 record*}

test read-wrong-code {a log for another code fails} -body {
    trimsearch::read_log [readCase trim_log_good.txt] 36 8
} -returnCodes error -match glob -result {*for code '37', not 36*}

test read-extra-line {a line after end fails} -body {
    trimsearch::read_log "[readCase trim_log_good.txt]temp 27\n" 37 8
} -returnCodes error -match glob -result {*past its end*}

test read-unknown-record {an unknown record in place of a period fails} -body {
    trimsearch::read_log [string map {"period 6 0.9029" "sample 6 0.9029"} [readCase trim_log_good.txt]] 37 8
} -returnCodes error -match glob -result {*in place of the period 6 record*}

test read-fewer-periods {a log averaged over more periods than asked fails} -body {
    trimsearch::read_log [readCase trim_log_good.txt] 37 7
} -returnCodes error -match glob -result {*in place of the vcm record*}

test read-empty {an empty log fails} -body {
    trimsearch::read_log "" 37 8
} -returnCodes error -match glob -result {*empty log*}

# KNOWN OFFSET
# trim_known: offset = 2.70 - 0.53 (code - 32) mV, so zero falls at code 37.09.
# The search starts at 0 and tries 32 (+2.70, kept), 48 (-5.78), 40 (-1.54),
# 36 (+0.58, kept), 38 (-0.48) and 37 (+0.05, kept). Of the measured codes,
# 37 is nearest zero. Codes 32, 0 and 63 come first and 32 is not called
# again, so there are 8 calls of 40 + 8 periods.
test known-offset {the search finds code 37} -body {
    set result [search trim_known]
    list [dict get $result code] [near [dict get $result offset_after_mv] 0.05 1e-6] \
        [near [dict get $result offset_before_mv] 2.70 1e-6] \
        [near [dict get $result offset_low_mv] 19.66 1e-6] \
        [near [dict get $result offset_high_mv] -13.73 1e-6] \
        [dict get $result in_range] [dict get $result steps] [dict get $result periods] $::deviceCalls
} -result {37 1 1 1 1 1 8 384 8}

test known-offset-periods {a device that settles longer than asked is counted as it ran} -body {
    dict get [trimsearch::run [list testDevice trim_known shooting] -settle 40 -average 8] periods
} -result [expr {8 * (46 + 8)}]

test known-offset-average {the averaging count reaches the device} -body {
    set result [search trim_known -settle 10 -average 3]
    list [dict get $result code] [dict get $result periods]
} -result [list 37 [expr {8 * (10 + 3)}]]

# REVERSED SIGN
# trim_reversed is trim_known mirrored, offset = -2.70 + 0.53 (code - 32) mV.
test reversed-sign {a rising offset is refused against the expected negative slope} -body {
    search trim_reversed
} -returnCodes error -match glob -result {trim sign is reversed*}

test reversed-sign-calls {the refusal comes after codes 32, 0 and 63} -body {
    catch {search trim_reversed}
    set ::deviceCalls
} -result 3

test positive-slope {with -slope positive the same device trims to 37} -body {
    set result [search trim_reversed -slope positive]
    list [dict get $result code] [near [dict get $result offset_after_mv] -0.05 1e-6]
} -result {37 1}

test positive-slope-reversed {a falling offset is refused against -slope positive} -body {
    search trim_known -slope positive
} -returnCodes error -match glob -result {trim sign is reversed*}

test flat {a trim that does not move the offset is refused} -body {
    search trim_flat
} -returnCodes error -match glob -result {*trim has no slope*}

# FAULTY DEVICES
test device-truncated {a device that cuts its log fails in read_log} -body {
    searchFault trim_known truncated
} -returnCodes error -match glob -result {*ends early*}

test device-garbled {a device that garbles a value fails} -body {
    searchFault trim_known garbled
} -returnCodes error -match glob -result {*period 2 value '0.90x1' is not a number*}

test device-wrong-code {a device that sets another code fails} -body {
    searchFault trim_known wrong_code
} -returnCodes error -match glob -result {*for code '33', not 32*}

test device-short-settle {a device that settles less than asked fails} -body {
    searchFault trim_known short_settle
} -returnCodes error -match glob -result {*settled 39 periods, fewer than the 40 asked*}

test bad-option {an unknown option fails} -body {
    search trim_known -periods 8
} -returnCodes error -match glob -result {unknown option*}

test bad-slope {a slope that is neither negative nor positive fails} -body {
    search trim_known -slope up
} -returnCodes error -match glob -result {*neither negative nor positive*}

# SMALLEST OFFSET
# trim_pick_above: offset = 0.40 - 0.50 (code - 37) mV. Trials 32 (+2.90,
# kept), 48, 40, 36 (+0.90, kept), 38 (-0.10) and 37 (+0.40, kept). The
# search ends on 37, its last trial, but 38 is nearer zero.
test pick-above {the best code lies above the last trial} -body {
    set result [search trim_pick_above]
    list [dict get $result code] [near [dict get $result offset_after_mv] -0.10 1e-6]
} -result {38 1}

# trim_pick_above_swapped: 0.10 - 0.50 (code - 37) mV, the same trials, with
# 37 (+0.10) nearer zero than 38 (-0.40).
test pick-above-swapped {with the values swapped the last trial is kept} -body {
    set result [search trim_pick_above_swapped]
    list [dict get $result code] [near [dict get $result offset_after_mv] 0.10 1e-6]
} -result {37 1}

# trim_pick_below: offset = 0.10 - 0.50 (code - 36) mV. Trials 32 (+2.10,
# kept), 48, 40, 36 (+0.10, kept), 38 (-0.90) and 37 (-0.40). The last trial
# is 37, and 36 below it is nearer zero.
test pick-below {the best code lies below the last trial} -body {
    set result [search trim_pick_below]
    list [dict get $result code] [near [dict get $result offset_after_mv] 0.10 1e-6]
} -result {36 1}

# trim_pick_below_swapped: 0.40 - 0.50 (code - 36) mV, with 37 (-0.10) nearer
# zero than 36 (+0.40), although the search left bit 0 clear.
test pick-below-swapped {with the values swapped the rejected last trial is kept} -body {
    set result [search trim_pick_below_swapped]
    list [dict get $result code] [near [dict get $result offset_after_mv] -0.10 1e-6]
} -result {37 1}

test best-order {the pick does not depend on the order of measurement} -body {
    list [trimsearch::best {36 0.4e-3 37 -0.1e-3 32 2.4e-3}] [trimsearch::best {37 -0.1e-3 36 0.4e-3}] \
        [trimsearch::best {36 0.1e-3 37 -0.4e-3}] [trimsearch::best {37 -0.4e-3 36 0.1e-3}]
} -result {37 37 36 36}

test best-tie {a tie goes to the lower code, in either order} -body {
    list [trimsearch::best {36 0.25e-3 37 -0.25e-3}] [trimsearch::best {37 -0.25e-3 36 0.25e-3}]
} -result {36 36}

test best-empty {nothing measured fails} -body {
    trimsearch::best {}
} -returnCodes error -result {no code was measured}

# RANGE
# trim_short_high: offset = 25.00 - 0.30 code mV, positive at every code
# (+6.10 at 63), so every bit is kept and 63 is the best code.
test short-high {an offset beyond the top of the range ends at code 63} -body {
    set result [search trim_short_high]
    list [dict get $result code] [dict get $result in_range] \
        [near [dict get $result offset_after_mv] 6.10 1e-6] [dict get $result steps]
} -result {63 0 1 7}

# trim_short_low: offset = -6.00 - 0.30 code mV, negative at every code, so
# no bit is kept and code 0 (-6.00) is the best code.
test short-low {an offset beyond the bottom of the range ends at code 0} -body {
    set result [search trim_short_low]
    list [dict get $result code] [dict get $result in_range] \
        [near [dict get $result offset_after_mv] -6.00 1e-6] [dict get $result steps]
} -result {0 0 1 8}

cleanupTests

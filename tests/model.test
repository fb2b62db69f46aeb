package require tcltest 2
namespace import ::tcltest::*
source [file join $::projectRoot lib biquad.tcl]
source [file join $::projectRoot lib model.tcl]
source [file join $::projectRoot lib response.tcl]
source [file join $::projectRoot benches model integrators.tcl]

set folder [file join $::projectRoot build tests model]
file mkdir $folder
set image [model::compile $folder]
set design {G 1 C 1 E 225 D 159 C1a 2 C1b 1 C1c 13 B 20}
set vcm 0.9

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc parameters {name coefficients args} {
    set values [dict merge {vcm 0.9 l1 0 l2 0 b2 0} $coefficients [list b1 [lrepeat 64 0.0]] $args]
    set path [file join $::folder $name.params]
    model::write_parameters $path $values
    return $path
}

proc writeText {name text} {
    set path [file join $::folder $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Figures of the model's impulse response, as the model bench takes them.
proc figures {path} {
    set periods 12000
    set rest [model::run $::image $path [lrepeat $periods $::vcm]]
    set kicked [model::run $::image $path [concat [expr {$::vcm + 0.1}] [lrepeat [expr {$periods - 1}] $::vcm]]]
    set taps [response::impulse [lmap state $kicked {lindex $state 1}] [lmap state $rest {lindex $state 1}] 0.1]
    list [response::f3db $taps 1e6] [response::gain_db $taps 0.0 1e6] [response::gain_db $taps 1e4 1e6]
}

# RESPONSE OF THE MODEL AGAINST H(Z)
test model-ideal {the ideal capacitor ratios give the design note's figures} -body {
    lassign [figures [parameters ideal [biquad::coefficients $design]]] f3db dc atten
    list [format %.1f $f3db] [near $dc 0.0 5e-4] [format %.1f $atten]
} -result {1000.4 1 -40.0}

test model-k2-doubled {k2 doubled gives what H(z) gives for it} -body {
    set coefficients [biquad::coefficients $design]
    dict set coefficients k2 [expr {2.0 * [dict get $coefficients k2]}]
    lassign [figures [parameters k2_doubled $coefficients]] f3db dc atten
    list [near $f3db [biquad::f3db $coefficients 1e6] 0.01] \
        [near $atten [biquad::gain_db $coefficients 1e4 1e6] 0.001] [format %.0f $f3db]
} -result {1 1 910}

test model-g-doubled {g doubled raises the DC gain by 6.02 dB, and c doubled would lower it} -body {
    set coefficients [biquad::coefficients $design]
    dict set coefficients g [expr {2.0 * [dict get $coefficients g]}]
    lassign [figures [parameters g_doubled $coefficients]] f3db dc atten
    format %.2f $dc
} -result 6.02

test model-c-doubled {c doubled lowers the DC gain by 6.02 dB, so g and c cannot trade places} -body {
    set coefficients [biquad::coefficients $design]
    dict set coefficients c [expr {2.0 * [dict get $coefficients c]}]
    lassign [figures [parameters c_doubled $coefficients]] f3db dc atten
    list [format %.2f $dc] [near $f3db [biquad::f3db $coefficients 1e6] 0.01]
} -result {-6.02 1}

test model-e-doubled {e doubled gives what H(z) gives for it} -body {
    set coefficients [biquad::coefficients $design]
    dict set coefficients e [expr {2.0 * [dict get $coefficients e]}]
    lassign [figures [parameters e_doubled $coefficients]] f3db dc atten
    list [near $f3db [biquad::f3db $coefficients 1e6] 0.01] \
        [near $atten [biquad::gain_db $coefficients 1e4 1e6] 0.001] [format %.0f $f3db]
} -result {1 1 403}

test model-leak {the leaks enter the DC gain as g / (c + l1 l2 / k2)} -body {
    set coefficients [dict merge [biquad::coefficients $design] {l1 2e-4 l2 1e-4}]
    lassign [figures [parameters leak $coefficients]] f3db dc atten
    dict with coefficients {}
    near $dc [expr {20.0 * log10($g / ($c + $l1 * $l2 / $k2))}] 1e-5
} -result 1

# OFFSETS AND TRIM CODE
test model-offset {an offset b1 at the code held leaves vout b1 / c above vcm} -body {
    set b1 [lrepeat 64 0.0]
    lset b1 5 1e-6
    set path [parameters offset [biquad::coefficients $design] b1 $b1]
    set low [lindex [model::run $::image $path [lrepeat 6000 $vcm] 5] end 1]
    set middle [lindex [model::run $::image $path [lrepeat 6000 $vcm] 32] end 1]
    list [format %.1f [expr {($low - $vcm) * 1e6}]] [format %.1f [expr {($middle - $vcm) * 1e6}]]
} -result {159.0 0.0}

test model-offset-b2 {b2 moves v1 by -b2 / k2 and, with no leak in the first integrator, not vout} -body {
    set path [parameters offset_b2 [biquad::coefficients $design] b2 1e-6]
    lassign [lindex [model::run $::image $path [lrepeat 6000 $vcm]] end] v1 vout
    list [format %.1f [expr {($v1 - $vcm) * 1e6}]] [format %.1f [expr {($vout - $vcm) * 1e6}]]
} -result {-160.0 0.0}

test model-device {the trim device logs code, settle, each period's vout and vcm} -body {
    set b1 [lrepeat 64 0.0]
    lset b1 40 2e-6
    set path [parameters device [biquad::coefficients $design] b1 $b1]
    set lines [split [model::device $::image $path $vcm 40 40 3] \n]
    list [lrange $lines 0 1] [llength $lines] [format %.1f [expr {([lindex $lines 2 2] - $vcm) * 1e6}]] \
        [lrange $lines end-1 end]
} -result {{{code 40} {settle 6000}} 7 318.0 {{vcm 0.9} end}}

test model-start {a start state is taken before the first period} -body {
    set path [parameters start [biquad::coefficients $design]]
    lassign [lindex [model::run $::image $path [list $vcm] 32 {0.95 0.8}] 0] v1 vout
    set coefficients [biquad::coefficients $design]
    dict with coefficients {}
    set voutNext [expr {-0.1 + $k2 * 0.05}]
    list [near $vout [expr {$vcm + $voutNext}] 1e-11] \
        [near $v1 [expr {$vcm + 0.05 - $c * $voutNext - $e * ($voutNext + 0.1)}] 1e-11]
} -result {1 1}

# PARAMETER FILE FAULTS
proc runFile {path} {
    model::run $::image $path [lrepeat 3 $::vcm]
}

set good [file join $folder ideal.params]

test parameters-missing-file {a missing parameter file stops the model} -body {
    runFile [file join $folder nofile.params]
} -returnCodes error -match glob -result {model run failed:*cannot open parameter file*}

test parameters-short {a file cut short stops the model} -body {
    set channel [open $good r]
    set lines [split [read $channel] \n]
    close $channel
    runFile [writeText short.params [join [lrange $lines 0 20] \n]\n]
} -returnCodes error -match glob -result {*no 'end' line*}

test parameters-garbled {a value with trailing text stops the model} -body {
    set channel [open $good r]
    set text [read $channel]
    close $channel
    runFile [writeText garbled.params [regsub -line {^k2 (\S+)$} $text {k2 \1x}]]
} -returnCodes error -match glob -result {*expected 'NAME VALUE'*}

test parameters-missing-name {a file without l2 stops the model} -body {
    set channel [open $good r]
    set text [read $channel]
    close $channel
    runFile [writeText no_l2.params [regsub -line {^l2 \S+\n} $text {}]]
} -returnCodes error -match glob -result {*must all be given*}

test parameters-missing-code {a file without b1 of code 63 stops the model} -body {
    set channel [open $good r]
    set text [read $channel]
    close $channel
    runFile [writeText no_63.params [regsub -line {^b1 63 \S+\n} $text {}]]
} -returnCodes error -match glob -result {*no b1 for code 63*}

test parameters-twice {a name given twice stops the model} -body {
    set channel [open $good r]
    set text [read $channel]
    close $channel
    runFile [writeText twice.params "g 0.5\n$text"]
} -returnCodes error -match glob -result {*g given twice*}

test parameters-writer {the writer refuses a missing coefficient} -body {
    model::write_parameters [file join $folder refused.params] [dict create vcm 0.9 b1 [lrepeat 64 0]]
} -returnCodes error -result {no g for the parameter file}

# MODEL LOG
test log-garbled {a period line that is not a number fails} -body {
    model::read_log "period 1 0.9 0.9x\nend" 1
} -returnCodes error -match glob -result {*is not a number*}

test log-short {a log with fewer periods than asked fails} -body {
    model::read_log "period 1 0.9 0.9\nend" 2
} -returnCodes error -result {model log holds 1 periods, not 2}

test log-order {a period out of order fails} -body {
    model::read_log "period 2 0.9 0.9\nend" 1
} -returnCodes error -match glob -result {expected 'period 1*}

# WORST OFFSET
test worst-offset-rising {the largest magnitude wins, last in the list} -body {
    model::worst_offset {0.1 -0.4 1.2}
} -result 1.2

test worst-offset-falling {and first in the list} -body {
    model::worst_offset {1.2 -0.4 0.1}
} -result 1.2

test worst-offset-negative {a negative offset counts by its magnitude, in either order} -body {
    list [model::worst_offset {-2.5 0.3}] [model::worst_offset {0.3 -2.5}]
} -result {2.5 2.5}

test worst-offset-garbled {a value that is not a number fails} -body {
    model::worst_offset {0.1 nan}
} -returnCodes error -result {'nan' is not a number}

# STEP ERROR
test step-error-late {the largest difference wins when it comes last} -body {
    format %.4f [model::step_error_pct {0.5 0.7 0.9} {0.5 0.701 0.896} 0.4]
} -result 1.0000

test step-error-early {and when it comes first, with the other sign} -body {
    format %.4f [model::step_error_pct {0.9 0.7 0.5} {0.904 0.701 0.5} 0.4]
} -result 1.0000

test step-error-height {a negative step is judged by its size} -body {
    format %.4f [model::step_error_pct {0.5} {0.502} -0.2]
} -result 1.0000

test step-error-garbled {a sample that is not a number fails} -body {
    model::step_error_pct {0.5 0.6x} {0.5 0.6} 0.4
} -returnCodes error -result {'0.6x' is not a number}

test step-error-unpaired {runs of different length fail} -body {
    model::step_error_pct {0.5 0.6} {0.5} 0.4
} -returnCodes error -result {runs of 2 and 1 periods do not pair}

# IMPULSE RESPONSE
test response-known {taps of a one-period delay at half height give -6.02 dB at every frequency} -body {
    set taps [response::impulse {0.9 0.95 0.9} {0.9 0.9 0.9} 0.1]
    list [lmap tap $taps {format %.6f $tap}] [format %.2f [response::gain_db $taps 0.0 1e6]] \
        [format %.2f [response::gain_db $taps 3e5 1e6]]
} -result {{0.000000 0.500000 0.000000} -6.02 -6.02}

test response-garbled {a run that is not numbers fails} -body {
    response::impulse {0.9 x} {0.9 0.9} 0.1
} -returnCodes error -match glob -result {*is not a number}

test response-unpaired {runs of different length fail} -body {
    response::impulse {0.9 0.9 0.9} {0.9 0.9} 0.1
} -returnCodes error -match glob -result {runs of 3 and 2 periods do not pair}

# GAIN OVER THE SWING
# Only the second integrator with k2 = 1 and v1 started 0.1 V above vcm, so one
# period moves vout by about 0.1 V from vcm to 1.0 V.
proc swingFile {name lines} {
    set path [parameters $name {g 0 c 0 e 0 k2 1.0}]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    writeText $name.params [regsub -line {^end$} $text "[join $lines \n]\nend"]
}

proc swingPeriod {path} {
    lindex [model::run $::image $path [list $::vcm] 32 [list [expr {$::vcm + 0.1}] $::vcm]] 0 1
}

test swing-flat {a flat gain table leaves the period exactly as without one} -body {
    set path [swingFile swing_flat {"swing2 0.5 70" "swing2 1.3 70" "load2 1.05"}]
    near [expr {[swingPeriod $path] - $vcm}] 0.1 1e-13
} -result 1

test swing-falling {a gain that falls above vcm shrinks the step by the held charge} -body {
    # A2 is 10,000 at vcm and 1,000 at 1.3 V, so 7,750 at 1.0 V, and with a load
    # of 1 the step is 0.1 (1 + 1/10,000) / (1 + 1/7,750) = 0.099997097 V, within
    # a few nV for the level being a little under 1.0 V.
    set path [swingFile swing_falling {"swing2 0.9 80" "swing2 1.3 60" "load2 1.0"}]
    set expected [expr {0.1 * (1 + 1e-4) / (1 + 1 / (10000.0 - 0.25 * 9000.0))}]
    list [near [expr {[swingPeriod $path] - $vcm}] $expected 5e-9] \
        [expr {[swingPeriod $path] - $vcm < 0.1 - 2e-6}]
} -result {1 1}

test swing-rising {a gain that rises above vcm grows the step} -body {
    set path [swingFile swing_rising {"swing2 0.9 60" "swing2 1.3 80" "load2 1.0"}]
    expr {[swingPeriod $path] - $vcm > 0.1 + 2e-6}
} -result 1

test swing-no-load {a gain table without its load stops the model} -body {
    runFile [swingFile swing_no_load {"swing2 0.5 70" "swing2 1.3 60"}]
} -returnCodes error -match glob -result {*needs two or more levels and load2*}

test swing-one-level {a gain table of one level stops the model} -body {
    runFile [swingFile swing_one {"swing1 0.9 80" "load1 2.4"}]
} -returnCodes error -match glob -result {*swing1 needs two or more levels*}

test swing-garbled {a gain that is not a number stops the model} -body {
    runFile [swingFile swing_garbled {"swing2 0.5 7O" "swing2 1.3 60" "load2 1.0"}]
} -returnCodes error -match glob -result {*expected 'swing2 LEVEL GAIN_DB'*}

test swing-order {levels that do not rise stop the model} -body {
    runFile [swingFile swing_order {"swing2 1.3 60" "swing2 0.5 70" "load2 1.0"}]
} -returnCodes error -match glob -result {*levels must rise*}

cleanupTests

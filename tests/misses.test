package require tcltest 2
namespace import ::tcltest::*

# A scratch folder with one passing and one failing test, run by run.tcl
# with a misses file of its own.
proc runFolder {missesText} {
    set folder [makeDirectory missesrun]
    set channel [open [file join $folder sample.test] w]
    puts $channel {
        package require tcltest 2
        namespace import ::tcltest::*
        test sample-pass {passes} -body {expr {1 + 1}} -result 2
        test sample-fail {fails} -body {expr {1 + 1}} -result 3
        cleanupTests
    }
    close $channel
    set channel [open [file join $folder misses] w]
    puts -nonewline $channel $missesText
    close $channel
    set status [catch {exec [info nameofexecutable] [file join $::projectRoot tests run.tcl] $folder} output]
    removeDirectory missesrun
    list $status [lsearch -inline -regexp [split $output \n] {^[0-9]+ passed}]
}

test misses-none {an unlisted failure fails the run} -body {
    runFolder ""
} -result {1 {1 passed, 1 failed, 0 listed misses, 0 skipped}}

test misses-listed {a listed failure is a listed miss} -body {
    runFolder "sample-fail the sample case is known to fail\n"
} -result {0 {1 passed, 0 failed, 1 listed misses, 0 skipped}}

test misses-passing {a listed test that passes fails the run} -body {
    runFolder "sample-fail the sample case is known to fail\nsample-pass listed although it passes\n"
} -result {1 {1 passed, 1 failed, 1 listed misses, 0 skipped}}

test misses-unknown {a listed name that no test has fails the run} -body {
    runFolder "sample-fail the sample case is known to fail\nsample-gone no test of this name\n"
} -result {1 {1 passed, 1 failed, 1 listed misses, 0 skipped}}

test misses-no-reason {a listed name without its reason fails the run} -body {
    runFolder "sample-fail\n"
} -result {1 {1 passed, 2 failed, 0 listed misses, 0 skipped}}

cleanupTests

#!/usr/bin/env tclsh
# Runs every *.test in tests/ (or in the folder given) and ends with the line
# 'N passed, N failed, N listed misses, N skipped'. A test named in the
# folder's misses file, one name a line with its reason, is a listed miss when
# it fails, and a failure when it passes or does not exist.
package require tcltest 2

set here [file dirname [file normalize [info script]]]
set folder [expr {[llength $argv] ? [file normalize [lindex $argv 0]] : $here}]
set projectRoot [file dirname $here]

# LISTED MISSES
set misses [dict create]
set failed 0
set missesFile [file join $folder misses]
if {[file exists $missesFile]} {
    set channel [open $missesFile r]
    set number 0
    foreach line [split [read $channel] \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^(\S+)\s+(\S.*\S)\s*$} $line -> name reason] || [llength $reason] < 3} {
            puts "misses line $number: '$line' is not a test name and a reason of three words or more"
            incr failed
            continue
        }
        dict set misses $name $reason
    }
    close $channel
}

# TEST FILES
set passed 0
set skipped 0
set missed 0
set outcomes [dict create]
foreach testFile [lsort [glob -nocomplain -directory $folder *.test]] {
    set interp [interp create]
    $interp eval [list set argv {}]
    $interp eval [list set ::projectRoot $projectRoot]
    $interp eval {
        package require tcltest 2
        set ::outcomes {}

        # Each test's outcome is read from the counters it moved.
        rename ::tcltest::test ::tcltest::CountedTest
        proc ::tcltest::test {name args} {
            variable numTests
            set before [list $numTests(Passed) $numTests(Failed) $numTests(Skipped)]
            uplevel 1 [list ::tcltest::CountedTest $name {*}$args]
            foreach outcome {passed failed skipped} count $before \
                    now [list $numTests(Passed) $numTests(Failed) $numTests(Skipped)] {
                if {$now > $count} {
                    lappend ::outcomes $name $outcome
                }
            }
        }

        namespace import ::tcltest::*
        proc ::tcltest::cleanupTestsHook {} {
            variable numTests
            set ::summary [list $numTests(Passed) $numTests(Failed) $numTests(Skipped)]
        }
    }
    if {[catch {$interp eval [list source $testFile]} message]} {
        puts "$testFile: $message"
        incr failed
    } elseif {![$interp eval {info exists ::summary}]} {
        puts "$testFile: ran no cleanupTests"
        incr failed
    } else {
        lassign [$interp eval {set ::summary}] filePassed fileFailed fileSkipped
        incr passed $filePassed
        incr skipped $fileSkipped
        set fileMissed 0
        foreach {name outcome} [$interp eval {set ::outcomes}] {
            dict lappend outcomes $name $outcome
            if {$outcome eq "failed" && [dict exists $misses $name]} {
                puts "listed miss: $name ([dict get $misses $name])"
                incr fileMissed
            }
        }
        incr missed $fileMissed
        incr failed [expr {$fileFailed - $fileMissed}]
    }
    interp delete $interp
}

# MISSES THAT DID NOT FAIL
dict for {name reason} $misses {
    if {![dict exists $outcomes $name]} {
        puts "listed miss $name names no test that ran"
        incr failed
        continue
    }
    foreach outcome [dict get $outcomes $name] {
        if {$outcome ne "failed"} {
            puts "listed miss $name $outcome"
            incr failed
        }
    }
}

puts "$passed passed, $failed failed, $missed listed misses, $skipped skipped"
exit [expr {$failed > 0}]

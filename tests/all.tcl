#!/usr/bin/env tclsh
# ============================================================================
# all.tcl -- runs every tcltest file under tests
# ============================================================================
#
# Usage: tclsh tests/all.tcl ?tcltest options?

package require tcltest 2.5
namespace import ::tcltest::*

configure -testdir [file dirname [file normalize [info script]]] -file *.test {*}$argv

# runAllTests clears its counts while it prints its summary, so copy them
# on the way in.
proc keep_counts {command operation} {
    if {[lindex $command 1] eq "1"} {
        array set ::counts [array get ::tcltest::numTests]
    }
}
trace add execution ::tcltest::cleanupTests enter keep_counts

set file_failures [runAllTests]
puts "$counts(Passed) passed, $counts(Failed) failed"
exit [expr {$file_failures || $counts(Failed) > 0}]

#!/usr/bin/env tclsh
# ============================================================================
# codes_flat_top.tcl -- writes a trim code sweep with a flat top
# ============================================================================
#
# The cutoff rises 3% a code from 750 kHz up to code 20, bends over to
# code 23, and from code 24 to 63 holds one value, as when the VG lines sit
# at their rails. The nominal 1 MHz lies on the rising part, nearest code 10.

set folder [file dirname [file normalize [info script]]]
if {$argc > 0} { set folder [lindex $argv 0] }

set rows {}
for {set code 0} {$code <= 63} {incr code} {
    set fc [expr {750e3 * pow(1.03, min($code, 20))}]
    foreach bend {1.015 1.007 1.002 1.0005} start {21 22 23 24} {
        if {$code >= $start} { set fc [expr {$fc * $bend}] }
    }
    lappend rows [format "%2d  %.6f" $code $fc]
}

set handle [open [file join $folder codes_flat_top.txt] w]
puts $handle "# codes_flat_top.txt -- written by tests/cases/codes_flat_top.tcl"
puts $handle "# code  cutoff (Hz)"
puts $handle [join $rows \n]
close $handle

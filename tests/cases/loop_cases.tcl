#!/usr/bin/env tclsh
# ============================================================================
# loop_cases.tcl -- writes the return-ratio cases of the loop tests
# ============================================================================
#
# The main case is T(s) = -8 / (1 - s/a) with its pole at a = 2 pi 60 kHz,
# the return ratio of a loop whose opened form has a right-half-plane pole.
# It crosses unity at 60 kHz * sqrt(63) with atan(sqrt(63)) = 82.82 deg of
# margin.

set folder [file dirname [file normalize [info script]]]
if {$argc > 0} { set folder [lindex $argv 0] }

proc rhp_point {f} {
    set w [expr {$f / 60e3}]
    set denominator [expr {1.0 + $w * $w}]
    list [expr {-8.0 / $denominator}] [expr {-8.0 * $w / $denominator}]
}

# Rows as ngspice's wrdata writes them, 40 points a decade
proc rows {fstart decades columns} {
    set rows {}
    for {set i 0} {$i <= 40 * $decades} {incr i} {
        set f [expr {$fstart * pow(10.0, $i / 40.0)}]
        lassign [rhp_point $f] re im
        set row [format " %.10e  %.10e" $f $re]
        if {$columns == 3} { append row [format "  %.10e" $im] }
        lappend rows "$row "
    }
    return $rows
}

proc write_case {name rows} {
    global folder
    set handle [open [file join $folder $name] w]
    puts $handle "* $name -- written by tests/cases/loop_cases.tcl"
    puts $handle [join $rows \n]
    close $handle
}

# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------
set rhp [rows 10.0 8 3]
write_case loop_rhp.txt $rhp

set garbled [lreplace $rhp 9 9 [string map {e+ x+} [lindex $rhp 9]]]
write_case loop_garbled.txt $garbled

write_case loop_real.txt [rows 10.0 8 2]

write_case loop_short.txt [lrange $rhp 0 18]

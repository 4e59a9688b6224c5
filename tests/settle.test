# ============================================================================
# settle.test -- waveform reading, error and settling time
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts settle.tcl]
set cases [file join $here cases]

# ============================================================================
# Synthetic waves
# ============================================================================

# Error of amplitude times exp(-(t - event)/tau) after the event, zero before
proc decay_wave {amplitude tau event {stop 20e-6} {step 1e-9}} {
    set times  {}
    set values {}
    set count [expr {int(round($stop / $step))}]
    for {set i 0} {$i <= $count} {incr i} {
        set t [expr {$i * $step}]
        lappend times $t
        if {$t < $event} {
            lappend values 0.0
        } else {
            lappend values [expr {$amplitude * exp(-($t - $event) / $tau)}]
        }
    }
    return [list $times $values]
}

proc settled_us {errors event tolerance} {
    format %.3f [expr {[dict get [settle::measure $errors $event $tolerance] settle] * 1e6}]
}

# Hand-made error with a last excursion of 4 mV at 5 us; the band of 2 mV
# is crossed two thirds of the way to the next sample.
set ring_times  {0 1e-6 2e-6 3e-6 4e-6 5e-6 6e-6 7e-6 8e-6}
set ring_values {0.0 0.0 0.5 -0.3 0.001 0.004 -0.001 0.0 0.0}

# ============================================================================
# settle::measure
# ============================================================================

test measure-1.1 {exponential decay, 1 us, 100 mV to 2 mV} -body {
    settled_us [decay_wave 0.1 1e-6 0.0] 0.0 0.002
} -result [format %.3f [expr {log(50.0)}]]

test measure-1.2 {settling counts from the event, not from zero} -body {
    settled_us [decay_wave 0.1 1e-6 5e-6] 5e-6 0.002
} -result [format %.3f [expr {log(50.0)}]]

test measure-1.3 {time constant of 2 us doubles the time} -body {
    settled_us [decay_wave 0.1 2e-6 0.0] 0.0 0.002
} -result [format %.3f [expr {2.0 * log(50.0)}]]

test measure-1.4 {negative error settles alike} -body {
    settled_us [decay_wave -0.1 1e-6 0.0] 0.0 0.002
} -result [format %.3f [expr {log(50.0)}]]

test measure-1.5 {tolerance of 4 mV} -body {
    settled_us [decay_wave 0.1 1e-6 0.0] 0.0 0.004
} -result [format %.3f [expr {log(25.0)}]]

test measure-2.1 {last excursion, not the first entry into the band} -body {
    settled_us [list $ring_times $ring_values] 1e-6 0.002
} -result [format %.3f [expr {5.0 + 2.0 / 3.0 - 1.0}]]

test measure-2.2 {last excursion of the opposite sign} -body {
    set values [lmap v $ring_values { expr {-$v} }]
    settled_us [list $ring_times $values] 1e-6 0.002
} -result [format %.3f [expr {5.0 + 2.0 / 3.0 - 1.0}]]

test measure-2.3 {excursions before the event are ignored} -body {
    set values {0.5 -0.5 0.0 0.0 0.003 0.0 0.0 0.0 0.0}
    settled_us [list $ring_times $values] 3e-6 0.002
} -result [format %.3f [expr {4.0 + 1.0 / 3.0 - 3.0}]]

test measure-2.4 {an error within the band settles at once} -body {
    settled_us [list $ring_times {0.0 0.001 -0.001 0.0 0.0 0.0 0.0 0.0 0.0}] 0.0 0.002
} -result 0.000

test measure-3.1 {peak with the larger excursion last} -body {
    set result [settle::measure [list {0 1 2 3 4} {0.0 0.5 -0.8 0.0 0.0}] 0.0 0.01]
    list [dict get $result peak] [dict get $result peak_time]
} -result {-0.8 2}

test measure-3.2 {peak with the larger excursion first} -body {
    set result [settle::measure [list {0 1 2 3 4} {0.0 -0.8 0.5 0.0 0.0}] 0.0 0.01]
    list [dict get $result peak] [dict get $result peak_time]
} -result {-0.8 1}

test measure-4.1 {error still outside the band at the end} -body {
    settle::measure [decay_wave 0.1 1e-6 0.0 3e-6] 0.0 0.002
} -returnCodes error -match glob -result {*still*at the end of the wave*}

test measure-4.2 {event after the wave} -body {
    settle::measure [list $ring_times $ring_values] 9e-6 0.002
} -returnCodes error -match glob -result {*outside the wave*}

test measure-4.3 {event before the wave} -body {
    settle::measure [list $ring_times $ring_values] -1e-6 0.002
} -returnCodes error -match glob -result {*outside the wave*}

test measure-4.4 {tolerance of zero} -body {
    settle::measure [list $ring_times $ring_values] 0.0 0.0
} -returnCodes error -match glob -result {*tolerance positive*}

test measure-4.5 {unequal list lengths} -body {
    settle::measure [list {0 1 2} {0.0 0.0}] 0.0 0.002
} -returnCodes error -match glob -result {*matching times and values*}

test measure-4.6 {event that is not a number} -body {
    settle::measure [list $ring_times $ring_values] NaN 0.002
} -returnCodes error -match glob -result {*must be finite*}

# ============================================================================
# settle::difference
# ============================================================================

test difference-1.1 {wave less a constant} -body {
    lindex [settle::difference [list {0 1 2} {1.0 2.0 4.0}] 1.5] 1
} -result {-0.5 0.5 2.5}

test difference-1.2 {wave less a reference wave, in that order} -body {
    lindex [settle::difference [list {0 1 2} {1.0 2.0 4.0}] [list {0 1 2} {1.0 1.0 1.0}]] 1
} -result {0.0 1.0 3.0}

test difference-2.1 {reference on another grid} -body {
    settle::difference [list {0 1 2} {1.0 2.0 4.0}] [list {0 1.5 2} {1.0 1.0 1.0}]
} -returnCodes error -match glob -result {*time 1 has no match*}

test difference-2.2 {reference of another length} -body {
    settle::difference [list {0 1 2} {1.0 2.0 4.0}] [list {0 1} {1.0 1.0}]
} -returnCodes error -match glob -result {*3 points against 2*}

test difference-2.3 {reference that is not a number} -body {
    settle::difference [list {0 1 2} {1.0 2.0 4.0}] abc
} -returnCodes error -match glob -result {*not a finite number*}

# ============================================================================
# settle::read_wave
# ============================================================================

# The RC step of tests/cases/step_rc.sp: 0.1 V at 1 us into 1 us, 1 ns edge
test read-1.1 {ngspice wrdata wave} -body {
    lassign [settle::read_wave [file join $cases step_rc.txt]] times values
    list [llength $times] [lindex $times 0] [lindex $times end] [llength $values]
} -result {601 0.0 1.2e-5 601}

test read-1.2 {wrdata wave under a vector name header} -body {
    set plain [settle::read_wave [file join $cases step_rc.txt]]
    set named [settle::read_wave [file join $cases step_rc_named.txt]]
    expr {$plain eq $named}
} -result 1

test read-1.3 {RC settling from the ngspice wave} -body {
    set wave [settle::read_wave [file join $cases step_rc.txt]]
    set result [settle::measure [settle::difference $wave 0.1] 1e-6 0.002]
    expr {abs([dict get $result settle] / (1e-6 * log(50.0)) - 1.0) < 0.005}
} -result 1

test read-1.4 {RC peak error at the step} -body {
    set wave [settle::read_wave [file join $cases step_rc.txt]]
    set result [settle::measure [settle::difference $wave 0.1] 1e-6 0.002]
    format %.3f [dict get $result peak]
} -result -0.100

test read-2.1 {missing file} -body {
    settle::read_wave [file join $cases wave_absent.txt]
} -returnCodes error -match glob -result {*cannot read*wave_absent.txt}

test read-2.2 {fewer than 20 points} -body {
    settle::read_wave [file join $cases wave_short.txt]
} -returnCodes error -match glob -result {*19 points, fewer than 20}

test read-2.3 {garbled field} -body {
    settle::read_wave [file join $cases wave_garbled.txt]
} -returnCodes error -match glob -result {*line 10 is not numeric*}

test read-2.4 {NaN field} -body {
    settle::read_wave [file join $cases wave_nan.txt]
} -returnCodes error -match glob -result {*line 8 is not numeric*}

test read-2.5 {times out of order} -body {
    settle::read_wave [file join $cases wave_unsorted.txt]
} -returnCodes error -match glob -result {*line 13: time * does not rise*}

test read-2.6 {three columns} -body {
    settle::read_wave [file join $cases wave_complex.txt]
} -returnCodes error -match glob -result {*line 1 has 3 fields*}

cleanupTests

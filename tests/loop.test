# ============================================================================
# loop.test -- return-ratio file reading and loop margins
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts loop.tcl]
set cases [file join $here cases]
set pi 3.14159265358979323846

# ============================================================================
# Synthetic return ratios
# ============================================================================

# T(jf) = gain * prod(1 + jf/z) / prod(1 + jf/p) on a log grid, with the
# options -zeros, -fstart, -fstop and -per_decade. A negative corner p gives
# a right-half-plane pole.
proc response {gain poles args} {
    set options [dict merge {-zeros {} -fstart 10.0 -fstop 1e9 -per_decade 40} $args]
    dict with options {}
    set freqs {}
    set reals {}
    set imags {}
    set count [expr {int(round(${-per_decade} * log10(${-fstop} / ${-fstart})))}]
    for {set i 0} {$i <= $count} {incr i} {
        set f [expr {${-fstart} * pow(10.0, double($i) / ${-per_decade})}]
        set re 1.0
        set im 0.0
        foreach p $poles {
            set x [expr {$f / $p}]
            lassign [list [expr {$re - $im * $x}] [expr {$im + $re * $x}]] re im
        }
        set magnitude [expr {$re * $re + $im * $im}]
        set re [expr {$gain * $re / $magnitude}]
        set im [expr {-$gain * $im / $magnitude}]
        foreach z ${-zeros} {
            set x [expr {$f / $z}]
            lassign [list [expr {$re - $im * $x}] [expr {$im + $re * $x}]] re im
        }
        lappend freqs $f
        lappend reals $re
        lappend imags $im
    }
    return [list $freqs $reals $imags]
}

proc margins {args} {
    lassign [response {*}$args] freqs reals imags
    loop::margins $freqs $reals $imags
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc degrees {radians} {
    expr {180.0 / $::pi * $radians}
}

# Phase margin of gain / ((1 - jf/a)(1 + jf/b)) with gain < -1, found by
# bisection on |T| = 1. The phase of T is 180 + atan(f/a) - atan(f/b) deg.
proc rhp_two_pole_margin {gain a b} {
    set low 1.0
    set high 1e12
    for {set i 0} {$i < 200} {incr i} {
        set f [expr {sqrt($low * $high)}]
        set magnitude [expr {abs($gain) / hypot(1.0, $f / $a) / hypot(1.0, $f / $b)}]
        if {$magnitude > 1.0} { set low $f } else { set high $f }
    }
    return [degrees [expr {atan($f / $a) - atan($f / $b)}]]
}

# ============================================================================
# loop::margins, ordinary loops
# ============================================================================

test margins-1.1 {first-order loop: DC return, gain margin, unity, phase} -body {
    set result [margins 10.0 {1e5}]
    list [format %.4f [dict get $result dc_return]] \
        [dict get $result dc_gain_margin_db] \
        [near [dict get $result unity_hz] [expr {1e5 * sqrt(99.0)}] 2e3] \
        [near [dict get $result phase_margin] [expr {180.0 - [degrees [expr {atan(sqrt(99.0))}]]}] 0.05] \
        [dict get $result open_poles] [dict get $result closed_poles]
} -result {10.0000 {} 1 1 0 0}

test margins-1.2 {third-order loop with 17.4 deg of margin} -body {
    set result [margins 5.0 {1e5 1e5 1e5}]
    set w [expr {sqrt(pow(5.0, 2.0 / 3.0) - 1.0)}]
    list [near [dict get $result phase_margin] [expr {180.0 - 3.0 * [degrees [expr {atan($w)}]]}] 0.05] \
        [dict get $result closed_poles]
} -result {1 0}

test margins-1.3 {third-order loop past -180 deg: two closed-loop poles, margin negative} -body {
    set result [margins 10.0 {1e5 1e5 1e5}]
    set w [expr {sqrt(pow(10.0, 2.0 / 3.0) - 1.0)}]
    list [near [dict get $result phase_margin] [expr {180.0 - 3.0 * [degrees [expr {atan($w)}]]}] 0.05] \
        [expr {[dict get $result phase_margin] < 0}] [dict get $result closed_poles]
} -result {1 1 2}

test margins-1.4 {loop gain below one everywhere} -body {
    set result [margins 0.5 {1e5}]
    list [dict get $result phase_margin] [dict get $result closed_poles] \
        [dict get $result dc_gain_margin_db] [dict get $result crossings]
} -result {180.0 0 {} {}}

# ============================================================================
# loop::margins, a right-half-plane pole in the opened loop
# ============================================================================

test margins-2.1 {return of -8 with its pole at 60 kHz} -body {
    set result [margins -8.0 {-6e4}]
    list [format %.4f [dict get $result dc_return]] \
        [format %.3f [dict get $result dc_gain_margin_db]] \
        [near [dict get $result unity_hz] [expr {6e4 * sqrt(63.0)}] 1e3] \
        [near [dict get $result phase_margin] [degrees [expr {atan(sqrt(63.0))}]] 0.05] \
        [dict get $result open_poles] [dict get $result closed_poles]
} -result {-8.0000 18.062 1 1 1 0}

test margins-2.2 {twice the return: 6 dB more margin, margin from atan(sqrt(255))} -body {
    set result [margins -16.0 {-6e4}]
    list [format %.3f [dict get $result dc_gain_margin_db]] \
        [near [dict get $result phase_margin] [degrees [expr {atan(sqrt(255.0))}]] 0.05]
} -result {24.082 1}

test margins-2.3 {the sign of the return ratio} -body {
    set negative [dict get [margins -8.0 {-6e4}] dc_return]
    set positive [dict get [margins 8.0 {6e4}] dc_return]
    list [expr {$negative < 0}] [expr {$positive > 0}]
} -result {1 1}

test margins-2.4 {return of -0.5: the positive feedback wins} -body {
    set result [margins -0.5 {-6e4}]
    list [dict get $result phase_margin] [dict get $result closed_poles] \
        [format %.3f [dict get $result dc_gain_margin_db]]
} -result {-180.0 1 -6.021}

test margins-2.5 {a second pole at 600 kHz takes margin away} -body {
    set result [margins -8.0 {-6e4 6e5}]
    list [near [dict get $result phase_margin] [rhp_two_pole_margin -8.0 6e4 6e5] 0.05] \
        [expr {[dict get $result phase_margin] < 82.0}] [dict get $result closed_poles]
} -result {1 1 0}

test margins-2.6 {a second pole below the open-loop pole: two closed-loop poles} -body {
    set result [margins -8.0 {-6e4 3e4}]
    list [expr {[dict get $result phase_margin] < 0}] [dict get $result closed_poles]
} -result {1 2}

test margins-2.7 {return ratio from the ngspice-format case} -body {
    lassign [loop::read_response [file join $cases loop_rhp.txt]] freqs reals imags
    set result [loop::margins $freqs $reals $imags]
    list [format %.3f [dict get $result dc_return]] \
        [near [dict get $result phase_margin] [degrees [expr {atan(sqrt(63.0))}]] 0.05] \
        [dict get $result closed_poles]
} -result {-8.000 1 0}

# ============================================================================
# loop::margins, gain margin at -180 deg
# ============================================================================

# Frequency at which the phase of -gain / ((1 - jf/a)(1 + jf/b)^2) comes back
# to 180 deg, where atan(f/a) = 2 atan(f/b), and |T| there
proc rhp_three_pole_crossing {gain a b} {
    set low $a
    set high 1e12
    for {set i 0} {$i < 200} {incr i} {
        set f [expr {sqrt($low * $high)}]
        if {atan($f / $a) > 2.0 * atan($f / $b)} { set low $f } else { set high $f }
    }
    set magnitude [expr {abs($gain) / hypot(1.0, $f / $a) / (1.0 + pow($f / $b, 2))}]
    return [list $f $magnitude]
}

test margins-4.1 {third-order loop: -180 deg at sqrt(3) times the pole, |T| = 5/8} -body {
    set result [margins 5.0 {1e5 1e5 1e5}]
    lassign [lindex [dict get $result phase_crossings] 0] f gain
    list [near [dict get $result gain_margin_180_db] [expr {20.0 * log10(1.6)}] 0.02] \
        [near $f [expr {1e5 * sqrt(3.0)}] 500.0] [near $gain 0.625 0.002] \
        [dict get $result dc_gain_margin_db] [llength [dict get $result phase_crossings]]
} -result {1 1 1 {} 1}

test margins-4.2 {half the gain: 6.02 dB more margin at -180 deg} -body {
    set full [dict get [margins 5.0 {1e5 1e5 1e5}] gain_margin_180_db]
    set half [dict get [margins 2.5 {1e5 1e5 1e5}] gain_margin_180_db]
    list [near $half [expr {20.0 * log10(3.2)}] 0.02] [near [expr {$half - $full}] 6.021 0.002]
} -result {1 1}

test margins-4.3 {crossing above unity gives no gain margin at -180 deg} -body {
    set result [margins 10.0 {1e5 1e5 1e5}]
    lassign [lindex [dict get $result phase_crossings] 0] f gain
    list [dict get $result gain_margin_180_db] [near $gain 1.25 0.005]
} -result {{} 1}

test margins-4.4 {first-order loop never reaches -180 deg} -body {
    set result [margins 10.0 {1e5}]
    list [dict get $result gain_margin_180_db] [dict get $result phase_crossings]
} -result {{} {}}

test margins-4.5 {right-half-plane loop: DC margin and the margin at its -180 deg crossing} -body {
    set result [margins -8.0 {-6e4 6e5 6e5}]
    lassign [rhp_three_pole_crossing -8.0 6e4 6e5] f_expected gain_expected
    lassign [lindex [dict get $result phase_crossings] 0] f gain
    list [format %.3f [dict get $result dc_gain_margin_db]] \
        [near [dict get $result gain_margin_180_db] [expr {-20.0 * log10($gain_expected)}] 0.02] \
        [near $f $f_expected [expr {0.005 * $f_expected}]] [expr {$gain_expected < 1.0}] \
        [dict get $result closed_poles]
} -result {18.062 1 1 1 0}

# ============================================================================
# loop::margins, responses that cannot be judged
# ============================================================================

test margins-3.1 {sweep that starts above the open-loop pole} -body {
    margins -8.0 {-6e4} -fstart 1e5
} -returnCodes error -match glob -result {*not yet real*}

test margins-3.2 {sweep that ends above unity} -body {
    margins -8.0 {-6e4} -fstop 2e5
} -returnCodes error -match glob -result {*still * at *the end of the sweep}

test margins-3.3 {sweep too coarse to follow 1 + T} -body {
    margins 10.0 {1e5 1e5 1e5} -per_decade 1
} -returnCodes error -match glob -result {*too coarse*}

test margins-3.4 {two open-loop poles in the right half plane with T(0) > 0} -body {
    margins 8.0 {-6e4 -6e4} -zeros 6e4
} -returnCodes error -match glob -result {*circles -1*}

test margins-3.5 {NaN in the response} -body {
    loop::margins {1e3 1e4 1e5} {-8.0 NaN -1.0} {0.0 -1.0 -0.1}
} -returnCodes error -match glob -result {*not three finite numbers*}

test margins-3.6 {unequal list lengths} -body {
    loop::margins {1e3 1e4 1e5} {-8.0 -4.0} {0.0 -1.0 -0.1}
} -returnCodes error -match glob -result {*3 frequencies, 2 real*}

test margins-3.7 {falling frequency} -body {
    loop::margins {1e3 1e5 1e4 1e6} {-8.0 -6.0 -4.0 -0.1} {0.0 -1.0 -1.0 -0.1}
} -returnCodes error -match glob -result {*does not rise*}

# ============================================================================
# loop::read_response
# ============================================================================

test read-1.1 {ngspice wrdata rows of a complex vector} -body {
    lassign [loop::read_response [file join $cases loop_rhp.txt]] freqs reals imags
    list [llength $freqs] [lindex $freqs 0] [format %.4g [lindex $freqs end]] \
        [llength $reals] [llength $imags]
} -result {321 10.0 1e+09 321 321}

test read-1.2 {missing file} -body {
    loop::read_response [file join $cases loop_absent.txt]
} -returnCodes error -match glob -result {*cannot read*loop_absent.txt}

test read-1.3 {garbled field} -body {
    loop::read_response [file join $cases loop_garbled.txt]
} -returnCodes error -match glob -result {*line 11 is not numeric*}

test read-1.4 {real vector written as two columns} -body {
    loop::read_response [file join $cases loop_real.txt]
} -returnCodes error -match glob -result {*line 2 has 2 fields*}

test read-1.5 {fewer than 20 points} -body {
    loop::read_response [file join $cases loop_short.txt]
} -returnCodes error -match glob -result {*19 points, fewer than 20}

test read-1.6 {cases equal what their generator writes} -body {
    set folder [makeDirectory loop_cases]
    exec [info nameofexecutable] [file join $cases loop_cases.tcl] $folder
    set differ {}
    foreach name {loop_rhp.txt loop_garbled.txt loop_real.txt loop_short.txt} {
        set handle [open [file join $cases $name]]
        set committed [read $handle]
        close $handle
        set handle [open [file join $folder $name]]
        set written [read $handle]
        close $handle
        if {$committed ne $written} { lappend differ $name }
    }
    set differ
} -cleanup {
    removeDirectory loop_cases
} -result {}

# ============================================================================
# loop::least
# ============================================================================

test least-1.1 {least value last} -body {
    loop::least {v1 91.6 i2 98.8 v3 82.2}
} -result {v3 82.2}

test least-1.2 {least value first} -body {
    loop::least {v3 82.2 i2 98.8 v1 91.6}
} -result {v3 82.2}

test least-1.3 {negative values} -body {
    loop::least {v1 14.5 v3 -3.0 i2 -1.0}
} -result {v3 -3.0}

test least-1.4 {first of two equal values} -body {
    loop::least {v1 14.5 v5 14.5}
} -result {v1 14.5}

test least-1.5 {value that is not a number} -body {
    loop::least {v1 14.5 v3 nan}
} -returnCodes error -match glob -result {*v3 is 'nan'*}

test least-1.6 {odd list} -body {
    loop::least {v1 14.5 v3}
} -returnCodes error -match glob -result {*not a list of name value pairs*}

# ============================================================================
# loop::latch_margin
# ============================================================================

test latch-1.1 {only loops with T(0) < 0: the v1 loop's smaller return is passed over} -body {
    lassign [loop::latch_margin {v1 1.5 i2 -8.0 v3 -4.0 v5 2.0}] name value
    list $name [format %.3f $value]
} -result {v3 12.041}

test latch-1.2 {the same loops in the other order} -body {
    lassign [loop::latch_margin {v5 2.0 v3 -4.0 i2 -8.0 v1 1.5}] name value
    list $name [format %.3f $value]
} -result {v3 12.041}

test latch-1.3 {return of -1.95 is 5.80 dB, below -1 gives a negative margin} -body {
    set first [lindex [loop::latch_margin {i2 -1.95 v1 5.27}] 1]
    set second [lindex [loop::latch_margin {i2 -0.5}] 1]
    list [format %.3f $first] [format %.3f $second]
} -result {5.801 -6.021}

test latch-1.4 {no loop with a negative return} -body {
    loop::latch_margin {v1 5.27 v5 4.0}
} -returnCodes error -match glob -result {*no loop has a negative DC return*}

test latch-1.5 {return that is not a number} -body {
    loop::latch_margin {v1 5.27 i2 -1.9x5}
} -returnCodes error -match glob -result {*DC return of i2 is '-1.9x5'*}

test latch-1.6 {zero return} -body {
    loop::latch_margin {i2 0.0 v3 -1.7}
} -returnCodes error -match glob -result {*DC return of i2 is '0.0'*}

test latch-1.7 {odd list} -body {
    loop::latch_margin {i2 -1.95 v3}
} -returnCodes error -match glob -result {*not a list of name value pairs*}

cleanupTests

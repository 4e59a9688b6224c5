# ============================================================================
# notch.test -- transmission zeros read from a sweep
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts trim.tcl]

# ============================================================================
# Synthetic responses
# ============================================================================

# Two zeros at z1 and z2 (in units of fc), each lifted by depth, over a
# sixth-order roll-off so that the zeros sit well below the lobes.
proc zero_sweep {fc z1 z2 depth {points_per_decade 1000}} {
    set freqs {}
    set gains {}
    set count [expr {int(3 * $points_per_decade)}]
    for {set i 0} {$i <= $count} {incr i} {
        set f [expr {1e-1 * $fc * 10.0 ** (double($i) / $points_per_decade)}]
        set w [expr {$f / $fc}]
        set magnitude 1.0
        foreach z [list $z1 $z2] {
            set magnitude [expr {$magnitude * hypot($w * $w - $z * $z, $depth)}]
        }
        set magnitude [expr {$magnitude / ($z1 * $z1 * $z2 * $z2) / (1.0 + $w ** 6)}]
        lappend freqs $f
        lappend gains [expr {20.0 * log10($magnitude)}]
    }
    return [list $freqs $gains]
}

proc notch_pair {sweep fc digits} {
    lassign $sweep freqs gains
    lmap notch [trim::notches $freqs $gains $fc] { format %.${digits}f $notch }
}

# ============================================================================
# trim::notches
# ============================================================================

test notches-1.1 {two exact zeros of the prototype} -body {
    notch_pair [zero_sweep 1e6 1.589 2.387 0.0] 1e6 3
} -result {1.589 2.387}

test notches-1.2 {zeros with finite depth, as loss leaves them} -body {
    notch_pair [zero_sweep 1e6 1.589 2.387 1e-3] 1e6 3
} -result {1.589 2.387}

test notches-1.3 {250 points a decade place both zeros within 0.1%} -body {
    lassign [trim::notches {*}[zero_sweep 1e6 1.589 2.387 1e-3 250] 1e6] first second
    expr {abs($first / 1.589 - 1) < 1e-3 && abs($second / 2.387 - 1) < 1e-3}
} -result 1

test notches-1.4 {zeros are given relative to the cutoff passed in} -body {
    notch_pair [zero_sweep 1e6 1.589 2.387 0.0] 0.8e6 3
} -result {1.986 2.984}

test notches-1.5 {zeros in the other order of size} -body {
    notch_pair [zero_sweep 1e6 2.387 1.589 0.0] 1e6 3
} -result {1.589 2.387}

test notches-1.6 {a lossy zero 5.7 dB below its shoulder} -body {
    notch_pair [zero_sweep 1e6 1.589 2.387 0.1] 1e6 2
} -result {1.59 2.39}

test notches-2.1 {a single zero is refused} -body {
    lassign [zero_sweep 1e6 1.589 50.0 0.0] freqs gains
    trim::notches $freqs $gains 1e6
} -returnCodes error -match glob -result {*1 notches between fc and 10 fc, expected 2}

test notches-2.2 {a garbled gain is refused} -body {
    lassign [zero_sweep 1e6 1.589 2.387 0.0] freqs gains
    trim::notches $freqs [lreplace $gains 5 5 nan] 1e6
} -returnCodes error -match glob -result {*not a pair of finite numbers}

test notches-2.3 {a cutoff that is not positive is refused} -body {
    lassign [zero_sweep 1e6 1.589 2.387 0.0] freqs gains
    trim::notches $freqs $gains 0
} -returnCodes error -match glob -result {*is not a positive number}

cleanupTests

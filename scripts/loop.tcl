# ============================================================================
# loop.tcl -- loop margins that allow a right-half-plane pole
# ============================================================================

package require Tcl 8.6
package provide loop 1.0

namespace eval loop {
    namespace export read_response margins least latch_margin

    variable min_points 20
    variable largest    1.7976931348623157e308
    variable pi         3.14159265358979323846

    # Largest phase of the first point, as a fraction of its real part
    variable dc_slope   0.02
}

# ============================================================================
# Number checks
# ============================================================================

proc loop::finite {text} {
    variable largest
    if {![string is double -strict $text]} { return 0 }
    if {[catch {expr {double($text)}} value]} { return 0 }
    return [expr {abs($value) <= $largest}]
}

# Angle folded into (-pi, pi]
proc loop::wrap {angle} {
    variable pi
    set folded [expr {fmod($angle + $pi, 2.0 * $pi)}]
    if {$folded <= 0.0} { set folded [expr {$folded + 2.0 * $pi}] }
    return [expr {$folded - $pi}]
}

proc loop::check_response {caller freqs reals imags} {
    if {[llength $freqs] != [llength $reals] || [llength $freqs] != [llength $imags]} {
        error "$caller: [llength $freqs] frequencies, [llength $reals] real and [llength $imags] imaginary parts"
    }
    if {[llength $freqs] < 2} {
        error "$caller: a response needs at least 2 points"
    }
    set previous {}
    foreach f $freqs re $reals im $imags {
        if {![finite $f] || ![finite $re] || ![finite $im]} {
            error "$caller: point ($f, $re, $im) is not three finite numbers"
        }
        if {$f <= 0} {
            error "$caller: frequency $f is not positive"
        }
        if {$previous ne "" && $f <= $previous} {
            error "$caller: frequency $f does not rise above $previous"
        }
        set previous $f
    }
}

# ============================================================================
# Response file
# ============================================================================

# Reads the "frequency real imaginary" rows that ngspice's wrdata writes for
# one complex vector of an AC run. Lines starting with * are comments.
proc loop::read_response {path} {
    variable min_points
    if {![file readable $path]} {
        error "loop::read_response: cannot read $path"
    }
    set handle [open $path r]
    set lines [split [read $handle] \n]
    close $handle

    set freqs {}
    set reals {}
    set imags {}
    set count 0
    foreach line $lines {
        incr count
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0 || [string index [lindex $fields 0] 0] eq "*"} {
            continue
        }
        if {[llength $fields] != 3} {
            error "loop::read_response: $path line $count has [llength $fields] fields, expected frequency, real and imaginary parts"
        }
        lassign $fields f re im
        if {![finite $f] || ![finite $re] || ![finite $im]} {
            error "loop::read_response: $path line $count is not numeric: '[string trim $line]'"
        }
        if {[llength $freqs] > 0 && $f <= [lindex $freqs end]} {
            error "loop::read_response: $path line $count: frequency $f does not rise above [lindex $freqs end]"
        }
        lappend freqs [expr {double($f)}]
        lappend reals [expr {double($re)}]
        lappend imags [expr {double($im)}]
    }
    if {[llength $freqs] < $min_points} {
        error "loop::read_response: $path holds [llength $freqs] points, fewer than $min_points"
    }
    return [list $freqs $reals $imags]
}

# ============================================================================
# Margins
# ============================================================================

# Margins by the Nyquist criterion, so that a right-half-plane pole of the
# opened loop is allowed for. T is minus the returned over the injected
# signal. The opened loop is taken to have one such pole when T(0) < 0 and
# none when T(0) > 0, and the closed loop's poles in the right half plane
# are that count less the half turns of 1 + T from DC upward. The phase
# margin is the least turn of T that brings any unity crossing onto -1,
# negative for an unstable closed loop.
#
# Two gain margins are returned. Where T(0) < 0, the DC gain margin is
# 20 log10 |T(0)|: a fall in loop gain by that much brings T(0) onto -1
# and the closed loop latches. Where T(0) > 0 it is empty, since no fall
# in gain moves the closed loop's real pole. The gain margin at -180 deg
# is the least rise in gain that brings a crossing of the negative real
# axis above DC with |T| < 1 onto -1, and is empty where T makes no such
# crossing within the sweep.
proc loop::margins {freqs reals imags} {
    variable pi
    variable dc_slope
    check_response loop::margins $freqs $reals $imags

    # DC return ratio
    set dc      [lindex $reals 0]
    set dc_imag [lindex $imags 0]
    if {$dc == 0.0 || abs($dc_imag) > $dc_slope * abs($dc)} {
        error [format "loop::margins: the response at %g Hz is (%g, %g), not yet real; start the sweep lower" \
            [lindex $freqs 0] $dc $dc_imag]
    }
    set end_gain [expr {hypot([lindex $reals end], [lindex $imags end])}]
    if {$end_gain >= 1.0} {
        error [format "loop::margins: the loop gain is still %g at %g Hz, the end of the sweep" \
            $end_gain [lindex $freqs end]]
    }

    # Winding of 1 + T
    set winding 0.0
    set last [expr {[llength $freqs] - 1}]
    for {set i 0} {$i < $last} {incr i} {
        set j [expr {$i + 1}]
        set from [expr {atan2([lindex $imags $i], 1.0 + [lindex $reals $i])}]
        set to   [expr {atan2([lindex $imags $j], 1.0 + [lindex $reals $j])}]
        set step [wrap [expr {$to - $from}]]
        if {abs($step) > $pi / 2.0} {
            error [format "loop::margins: 1 + T turns %.0f deg between %g and %g Hz; the sweep is too coarse" \
                [expr {180.0 / $pi * $step}] [lindex $freqs $i] [lindex $freqs $j]]
        }
        set winding [expr {$winding + $step}]
    }
    set turns [expr {$winding / $pi}]
    set encircled [expr {round($turns)}]
    if {abs($turns - $encircled) > 0.25} {
        error [format "loop::margins: 1 + T winds %.2f half turns, not a whole number" $turns]
    }
    set open_poles   [expr {$dc < 0.0 ? 1 : 0}]
    set closed_poles [expr {$open_poles - $encircled}]
    if {$closed_poles < 0} {
        error "loop::margins: 1 + T circles -1 $encircled times, more than the $open_poles right-half-plane poles that T(0) implies"
    }

    # Unity crossings
    set crossings {}
    set least 180.0
    for {set i 0} {$i < $last} {incr i} {
        set j [expr {$i + 1}]
        set gain_i [expr {hypot([lindex $reals $i], [lindex $imags $i])}]
        set gain_j [expr {hypot([lindex $reals $j], [lindex $imags $j])}]
        if {($gain_i >= 1.0) == ($gain_j >= 1.0)} { continue }
        set t [expr {log($gain_i) / (log($gain_i) - log($gain_j))}]
        set f_i [lindex $freqs $i]
        set f_j [lindex $freqs $j]
        set f [expr {$f_i * exp($t * log($f_j / $f_i))}]
        set phase_i [expr {atan2([lindex $imags $i], [lindex $reals $i])}]
        set phase_j [expr {atan2([lindex $imags $j], [lindex $reals $j])}]
        set phase [wrap [expr {$phase_i + $t * [wrap [expr {$phase_j - $phase_i}]]}]]
        set distance [expr {180.0 - 180.0 / $pi * abs($phase)}]
        lappend crossings [list $f [expr {180.0 / $pi * $phase}] $distance]
        if {$distance < $least} { set least $distance }
    }
    set phase_margin [expr {$closed_poles == 0 ? $least : -$least}]

    # Frequency of the crossing that sets the margin
    set unity 0.0
    foreach crossing $crossings {
        if {[lindex $crossing 2] == $least} { set unity [lindex $crossing 0] }
    }

    # Crossings of the negative real axis
    set phase_crossings {}
    set margin_180 {}
    for {set i 0} {$i < $last} {incr i} {
        set j [expr {$i + 1}]
        set re_i [lindex $reals $i]
        set re_j [lindex $reals $j]
        set im_i [lindex $imags $i]
        set im_j [lindex $imags $j]
        if {($im_i < 0.0) == ($im_j < 0.0) || $re_i >= 0.0 || $re_j >= 0.0} { continue }
        set angle_i [expr {atan2(-$im_i, -$re_i)}]
        set angle_j [expr {atan2(-$im_j, -$re_j)}]
        set t [expr {$angle_i / ($angle_i - $angle_j)}]
        set f_i [lindex $freqs $i]
        set f_j [lindex $freqs $j]
        set f [expr {$f_i * exp($t * log($f_j / $f_i))}]
        set gain_i [expr {hypot($re_i, $im_i)}]
        set gain_j [expr {hypot($re_j, $im_j)}]
        set gain [expr {exp(log($gain_i) + $t * (log($gain_j) - log($gain_i)))}]
        lappend phase_crossings [list $f $gain]
        if {$gain >= 1.0} { continue }
        set margin [expr {-20.0 * log10($gain)}]
        if {$margin_180 eq "" || $margin < $margin_180} { set margin_180 $margin }
    }

    set dc_margin [expr {$dc < 0.0 ? 20.0 * log10(abs($dc)) : ""}]
    return [dict create \
        dc_return          $dc \
        dc_gain_margin_db  $dc_margin \
        gain_margin_180_db $margin_180 \
        phase_margin       $phase_margin \
        unity_hz           $unity \
        crossings          $crossings \
        phase_crossings    $phase_crossings \
        open_poles         $open_poles \
        closed_poles       $closed_poles]
}

# ============================================================================
# Worst of several loops
# ============================================================================

# Name and value of the least value in a list of name value pairs; the
# first on a tie
proc loop::least {pairs} {
    if {[llength $pairs] == 0 || [llength $pairs] % 2 != 0} {
        error "loop::least: '$pairs' is not a list of name value pairs"
    }
    set best_name {}
    set best {}
    foreach {name value} $pairs {
        if {![finite $value]} {
            error "loop::least: $name is '$value', not a finite number"
        }
        if {$best eq "" || $value < $best} {
            set best_name $name
            set best $value
        }
    }
    return [list $best_name $best]
}

# Name and DC gain margin in dB of the loop that latches first, from a list
# of loop names and DC return ratios. Only loops with T(0) < 0 can latch, so
# the others are passed over.
proc loop::latch_margin {pairs} {
    if {[llength $pairs] == 0 || [llength $pairs] % 2 != 0} {
        error "loop::latch_margin: '$pairs' is not a list of name value pairs"
    }
    set margins {}
    foreach {name dc} $pairs {
        if {![finite $dc] || $dc == 0.0} {
            error "loop::latch_margin: the DC return of $name is '$dc', not a finite non-zero number"
        }
        if {$dc < 0.0} {
            lappend margins $name [expr {20.0 * log10(abs($dc))}]
        }
    }
    if {[llength $margins] == 0} {
        error "loop::latch_margin: no loop has a negative DC return ratio"
    }
    return [least $margins]
}

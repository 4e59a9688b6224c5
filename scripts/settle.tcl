# ============================================================================
# settle.tcl -- settling time and peak error of a waveform
# ============================================================================

package require Tcl 8.6
package provide settle 1.0

namespace eval settle {
    namespace export read_wave difference measure

    variable min_points 20
    variable largest    1.7976931348623157e308
}

proc settle::finite {text} {
    variable largest
    if {![string is double -strict $text]} { return 0 }
    if {[catch {expr {double($text)}} value]} { return 0 }
    return [expr {abs($value) <= $largest}]
}

# ============================================================================
# Waveform file
# ============================================================================

# Reads the "time value" rows that ngspice's wrdata writes for one real
# vector of a transient run, optionally under a wr_vecnames header line.
proc settle::read_wave {path} {
    variable min_points
    if {![file readable $path]} {
        error "settle::read_wave: cannot read $path"
    }
    set handle [open $path r]
    set lines [split [read $handle] \n]
    close $handle

    set times  {}
    set values {}
    set count  0
    foreach line $lines {
        incr count
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} { continue }
        if {[llength $times] == 0 && [string equal -nocase [lindex $fields 0] time]} {
            continue
        }
        if {[llength $fields] != 2} {
            error "settle::read_wave: $path line $count has [llength $fields] fields, expected time and value"
        }
        lassign $fields t v
        if {![finite $t] || ![finite $v]} {
            error "settle::read_wave: $path line $count is not numeric: '[string trim $line]'"
        }
        if {[llength $times] > 0 && $t <= [lindex $times end]} {
            error "settle::read_wave: $path line $count: time $t does not rise above [lindex $times end]"
        }
        lappend times  [expr {double($t)}]
        lappend values [expr {double($v)}]
    }
    if {[llength $times] < $min_points} {
        error "settle::read_wave: $path holds [llength $times] points, fewer than $min_points"
    }
    return [list $times $values]
}

# ============================================================================
# Error against a reference
# ============================================================================

# Point-by-point difference of two waves on the same time grid. The
# reference is a wave or a single number.
proc settle::difference {wave reference} {
    lassign $wave times values
    if {[llength $reference] == 1} {
        if {![finite $reference]} {
            error "settle::difference: reference '$reference' is not a finite number"
        }
        return [list $times [lmap v $values { expr {$v - $reference} }]]
    }
    lassign $reference ref_times ref_values
    if {[llength $ref_times] != [llength $times]} {
        error "settle::difference: [llength $times] points against [llength $ref_times] in the reference"
    }
    set span [expr {[lindex $times end] - [lindex $times 0]}]
    set errors {}
    foreach t $times r $ref_times v $values w $ref_values {
        if {abs($t - $r) > 1e-9 * $span} {
            error "settle::difference: time $t has no match in the reference (nearest $r)"
        }
        lappend errors [expr {$v - $w}]
    }
    return [list $times $errors]
}

# ============================================================================
# Settling
# ============================================================================

# Settling time after the event: from the event to the moment the error
# last leaves the tolerance band, interpolated between samples, or 0 when
# it never leaves. Samples before the event are ignored. An error still
# outside the band at the end of the wave means the window was too short,
# which is an error rather than a figure.
proc settle::measure {errors event tolerance} {
    lassign $errors times values
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "settle::measure: the wave needs matching times and values, at least 2 points"
    }
    if {![finite $event] || ![finite $tolerance] || $tolerance <= 0} {
        error "settle::measure: event '$event' and tolerance '$tolerance' must be finite, the tolerance positive"
    }
    if {$event < [lindex $times 0] || $event >= [lindex $times end]} {
        error "settle::measure: event at $event lies outside the wave ([lindex $times 0] to [lindex $times end])"
    }

    set peak       0.0
    set peak_time  $event
    set last       -1
    set index      0
    foreach t $times v $values {
        if {$t >= $event} {
            if {abs($v) > abs($peak)} {
                set peak      $v
                set peak_time $t
            }
            if {abs($v) > $tolerance} { set last $index }
        }
        incr index
    }
    if {$last == [llength $times] - 1} {
        error [format "settle::measure: the error is still %g at the end of the wave (%g s), beyond %g" \
            [lindex $values end] [lindex $times end] $tolerance]
    }

    # Crossing of the band between the last sample outside and the next
    if {$last < 0} {
        set settled $event
    } else {
        set t0 [lindex $times $last]
        set t1 [lindex $times [expr {$last + 1}]]
        set e0 [expr {abs([lindex $values $last])}]
        set e1 [expr {abs([lindex $values [expr {$last + 1}]])}]
        set settled [expr {$t0 + ($t1 - $t0) * ($e0 - $tolerance) / ($e0 - $e1)}]
    }
    return [dict create \
        settle    [expr {$settled - $event}] \
        peak      $peak \
        peak_time $peak_time]
}

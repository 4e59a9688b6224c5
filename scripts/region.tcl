# ============================================================================
# region.tcl -- lowest working supply and sign-off figure files
# ============================================================================

package require Tcl 8.6
package provide region 1.0

namespace eval region {
    namespace export lowest read_values row_status worst
}

# ============================================================================
# Lowest supply
# ============================================================================

# Lowest of the rising supplies at which evaluate returns 1. A supply that
# works is taken to work at every higher supply too, so the lowest supply is
# tried first, then the highest, then the rest by bisection. Returns the
# supply ("" when none works) and each evaluated supply with its verdict.
proc region::lowest {evaluate supplies} {
    if {[llength $supplies] == 0} {
        error "region::lowest: no supplies given"
    }
    set previous {}
    foreach supply $supplies {
        if {![string is double -strict $supply]} {
            error "region::lowest: supply '$supply' is not a number"
        }
        if {$previous ne "" && $supply <= $previous} {
            error "region::lowest: supply $supply does not rise above $previous"
        }
        set previous $supply
    }

    set verdicts [dict create]
    set lowest [lindex $supplies 0]
    dict set verdicts $lowest [verdict $evaluate $lowest]
    if {[dict get $verdicts $lowest]} {
        return [dict create supply $lowest verdicts $verdicts]
    }
    set above [expr {[llength $supplies] - 1}]
    set highest [lindex $supplies $above]
    if {$above == 0} {
        return [dict create supply "" verdicts $verdicts]
    }
    dict set verdicts $highest [verdict $evaluate $highest]
    if {![dict get $verdicts $highest]} {
        return [dict create supply "" verdicts $verdicts]
    }
    set below 0

    # Bisection holding supplies(below) failing and supplies(above) working
    while {$above - $below > 1} {
        set middle [expr {($below + $above) / 2}]
        set supply [lindex $supplies $middle]
        set works [verdict $evaluate $supply]
        dict set verdicts $supply $works
        if {$works} {
            set above $middle
        } else {
            set below $middle
        }
    }
    return [dict create supply [lindex $supplies $above] verdicts $verdicts]
}

proc region::verdict {evaluate supply} {
    set works [{*}$evaluate $supply]
    if {$works ni {0 1}} {
        error "region::lowest: evaluation at $supply V gave '$works', neither 0 nor 1"
    }
    return $works
}

# ============================================================================
# Figure files
# ============================================================================

# Reads the values.csv that signoff leaves for a run: a header line, then
# "row,where,value,unit,netlist". Returns a dict from row to a dict from
# where to value, and fails on a line it cannot read.
proc region::read_values {path} {
    if {![file readable $path]} {
        error "region::read_values: cannot read $path"
    }
    set handle [open $path r]
    set lines [split [string trimright [read $handle] \n] \n]
    close $handle

    if {[string trim [lindex $lines 0]] ne "row,where,value,unit,netlist"} {
        error "region::read_values: $path does not start with the header row,where,value,unit,netlist"
    }
    set values [dict create]
    set count 1
    foreach line [lrange $lines 1 end] {
        incr count
        set fields [split [string trim $line] ,]
        if {[llength $fields] != 5} {
            error "region::read_values: $path line $count has [llength $fields] fields, expected 5"
        }
        lassign $fields row where value
        if {![string is double -strict $value] || [catch {expr {abs($value) < 1e300}} finite] || !$finite} {
            error "region::read_values: $path line $count holds '$value', not a finite number"
        }
        dict set values $row $where [expr {double($value)}]
    }
    if {[dict size $values] == 0} {
        error "region::read_values: $path holds no figures"
    }
    return $values
}

# Verdict of a row in the table.md that signoff leaves for a run, found by
# the row's description in the first column: met or missed
proc region::row_status {path about} {
    if {![file readable $path]} {
        error "region::row_status: cannot read $path"
    }
    set handle [open $path r]
    set lines [split [read $handle] \n]
    close $handle

    set found {}
    foreach line $lines {
        set fields [lmap field [split $line |] { string trim $field }]
        if {[llength $fields] < 4 || [lindex $fields 1] ne $about} { continue }
        if {$found ne ""} {
            error "region::row_status: '$about' stands twice in $path"
        }
        set status [lindex $fields end-1]
        if {[string match "met *" $status]} {
            set found met
        } elseif {[string match "missed *" $status]} {
            set found missed
        } else {
            error "region::row_status: '$about' has the status '$status' in $path"
        }
    }
    if {$found eq ""} {
        error "region::row_status: no row '$about' in $path"
    }
    return $found
}

# The worst of a set of figures: the largest for "max", the smallest for
# "min", the largest magnitude for "both"
proc region::worst {figures sense} {
    if {[llength $figures] == 0} {
        error "region::worst: no figures"
    }
    set worst [lindex $figures 0]
    foreach figure $figures {
        switch -- $sense {
            max  { if {$figure > $worst} { set worst $figure } }
            min  { if {$figure < $worst} { set worst $figure } }
            both { if {abs($figure) > abs($worst)} { set worst $figure } }
            default { error "region::worst: sense '$sense' is not max, min or both" }
        }
    }
    return $worst
}

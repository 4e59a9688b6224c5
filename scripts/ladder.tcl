#!/usr/bin/env tclsh
# ============================================================================
# ladder.tcl -- ladder capacitor banks and gm_cell sizes
# ============================================================================
#
# Usage: tclsh scripts/ladder.tcl DATAFILE PARAMFILE

namespace eval ladder {
    variable required {
        c1 l2 c2 c3 l4 c4 c5
        g0 fc_range0 fc_range1
        c_element_output c_element_input c_cmfb c_buffer_input
        c_wire_v1 c_wire_i2 c_wire_v3 c_wire_i4 c_wire_v5
        c_range0_v1 c_range0_i2 c_range0_v3 c_range0_i4 c_range0_v5
        c_range1_v1 c_range1_i2 c_range1_v3 c_range1_i4 c_range1_v5
        range1_scale zero_c2_range0 zero_c2_range1 zero_c4_range0 zero_c4_range1
        vov kprime_n kprime_p gm_ln gm_lp gm_cbal
        cmfb_cross cmfb_length unit_max
    }
    variable parasitic_keys {
        c_element_output c_element_input c_cmfb c_buffer_input
        c_wire_v1 c_wire_i2 c_wire_v3 c_wire_i4 c_wire_v5
        c_range0_v1 c_range0_i2 c_range0_v3 c_range0_i4 c_range0_v5
        c_range1_v1 c_range1_i2 c_range1_v3 c_range1_i4 c_range1_v5
    }

    # Element pairs: name, input state, output node
    variable elements {
        in_a   IN  V1
        in_b   IN  V1
        rs     V1  V1
        i2_v1  I2  V1
        v1_i2  V1  I2
        v3_i2  V3  I2
        i2_v3  I2  V3
        i4_v3  I4  V3
        v3_i4  V3  I4
        v5_i4  V5  I4
        i4_v5  I4  V5
        rl     V5  V5
    }

    # Grounded banks: parameter prefix, ladder value, node
    variable banks {
        c1   c1  V1
        cl2  l2  I2
        c3   c3  V3
        cl4  l4  I4
        c5   c5  V5
    }

    variable bridges {c2 c4}

    # Nodes that each bridge joins
    variable bridge_ends {c2 {V1 V3} c4 {V3 V5}}

    # Placed L2 capacitor of range 0, the smallest integrator capacitor
    variable l2_placed_min 2.0e-12

    variable pi 3.14159265358979
}

# ============================================================================
# Input
# ============================================================================

proc ladder::number {key text} {
    set pattern {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)(meg|[fpnumk])?$}
    if {![regexp $pattern $text -> mantissa suffix]} {
        error "value of $key is not a number: '$text'"
    }
    set scale [dict get {"" 1.0 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6} $suffix]
    return [expr {double($mantissa) * $scale}]
}

proc ladder::read_data {path} {
    variable required
    if {![file readable $path]} {
        error "cannot read data file $path"
    }
    set handle [open $path r]
    set lines [split [read $handle] \n]
    close $handle

    set data [dict create]
    set count 0
    foreach line $lines {
        incr count
        set text [string trim [regsub {#.*$} $line ""]]
        if {$text eq ""} { continue }
        if {![regexp {^(\S+)\s+(\S+)$} $text -> key value]} {
            error "$path line $count is not 'key value': '$text'"
        }
        if {$key ni $required} {
            error "$path line $count has an unknown key '$key'"
        }
        if {[dict exists $data $key]} {
            error "$path line $count repeats the key '$key'"
        }
        if {[catch {number $key $value} parsed]} {
            error "$path line $count: $parsed"
        }
        dict set data $key $parsed
    }

    set missing {}
    foreach key $required {
        if {![dict exists $data $key]} { lappend missing $key }
    }
    if {[llength $missing] > 0} {
        error "$path lacks the key(s) [join $missing {, }]"
    }
    return $data
}

proc ladder::check_signs {data} {
    variable required
    variable parasitic_keys
    foreach key $required {
        set value [dict get $data $key]
        if {$key in $parasitic_keys} {
            if {$value < 0} { error "$key is negative ($value)" }
        } elseif {$value <= 0} {
            error "$key is not positive ($value)"
        }
    }
    if {[dict get $data fc_range1] >= [dict get $data fc_range0]} {
        error "fc_range1 must lie below fc_range0"
    }
}

# ============================================================================
# Sizing
# ============================================================================

proc ladder::parasitic {data node} {
    variable elements
    set outputs 0
    set inputs  0
    foreach {name input output} $elements {
        if {$output eq $node} { incr outputs }
        if {$input  eq $node} { incr inputs }
    }
    set cp [expr {$outputs * [dict get $data c_element_output]
                  + $inputs * [dict get $data c_element_input]
                  + [dict get $data c_cmfb] + [dict get $data c_wire_[string tolower $node]]}]
    if {$node eq "V5"} {
        set cp [expr {$cp + [dict get $data c_buffer_input]}]
    }
    return $cp
}

proc ladder::unit_capacitance {data fc} {
    variable pi
    return [expr {[dict get $data g0] / (2.0 * $pi * $fc)}]
}

proc ladder::size {data} {
    variable banks
    variable bridges
    variable bridge_ends
    variable l2_placed_min

    set cu0 [unit_capacitance $data [dict get $data fc_range0]]
    set cu1 [unit_capacitance $data [dict get $data fc_range1]]
    set result [dict create]

    # Node and bridge totals of each range. A bridge trimmed for its zero
    # hands the capacitance that it loses to the banks at both its ends,
    # so every node total stays as the ladder sets it.
    set bridge_total [dict create]
    set node_extra   [dict create]
    foreach r {0 1} cu [list $cu0 $cu1] {
        set scale [expr {$r == 1 ? [dict get $data range1_scale] : 1.0}]
        foreach {prefix value node} $banks { dict set node_extra $r $node 0.0 }
        foreach name $bridges {
            set norm [dict get $data $name]
            set zero [dict get $data zero_${name}_range$r]
            dict set bridge_total $r $name [expr {$norm * $cu * $zero * $scale}]
            foreach node [dict get $bridge_ends $name] {
                dict set node_extra $r $node [expr {[dict get $node_extra $r $node]
                                                    + $norm * $cu * (1.0 - $zero) * $scale}]
            }
        }
    }

    # Grounded banks. Each range's own parasitic is taken from its plates,
    # so the totals stay exactly C and 4C.
    foreach {prefix value node} $banks {
        set norm     [dict get $data $value]
        set cp       [parasitic $data $node]
        set range0   [dict get $data c_range0_[string tolower $node]]
        set range1   [dict get $data c_range1_[string tolower $node]]
        set total0   [expr {$norm * $cu0 + [dict get $node_extra 0 $node]}]
        set total1   [expr {$norm * $cu1 * [dict get $data range1_scale] + [dict get $node_extra 1 $node]}]
        set fixed    [expr {$total0 - $cp - $range0}]
        set switched [expr {$total1 - $cp - $range1 - $fixed}]
        if {$fixed <= 0} {
            error [format "%s fixed capacitor is %.4f pF after parasitic subtraction" \
                $prefix [expr {$fixed * 1e12}]]
        }
        set units [expr {int(ceil($norm * $cu0 / [dict get $data unit_max] - 1e-9))}]
        dict set result $prefix [list fixed $fixed switched $switched parasitic $cp \
            range0 $range0 range1 $range1 units $units]
    }

    set placed [dict get $result cl2 fixed]
    if {$placed < $l2_placed_min} {
        error [format "placed L2 capacitor %.4f pF at %g kHz is below %.1f pF" \
            [expr {$placed * 1e12}] [expr {[dict get $data fc_range0] / 1e3}] \
            [expr {$l2_placed_min * 1e12}]]
    }

    # Floating bridges
    foreach name $bridges {
        set norm  [dict get $data $name]
        set units [expr {int(ceil($norm * $cu0 / [dict get $data unit_max] - 1e-9))}]
        set fixed [dict get $bridge_total 0 $name]
        dict set result $name [list fixed $fixed \
            switched [expr {[dict get $bridge_total 1 $name] - $fixed}] units $units]
    }

    # gm_cell composite, kn = kp = 4 k_eff
    set k_eff [expr {[dict get $data g0] / (4.0 * [dict get $data vov])}]
    set k     [expr {4.0 * $k_eff}]
    set wn    [expr {$k / [dict get $data kprime_n] * [dict get $data gm_ln]}]
    set wp    [expr {$k / [dict get $data kprime_p] * [dict get $data gm_lp]}]
    dict set result gm [list \
        gm_wn   [expr {round($wn * 1e7) * 1e-7}] \
        gm_ln   [dict get $data gm_ln] \
        gm_wp   [expr {round($wp * 1e7) * 1e-7}] \
        gm_lp   [dict get $data gm_lp] \
        gm_cbal [dict get $data gm_cbal]]
    dict set result cmfb_cross  [dict get $data cmfb_cross]
    dict set result cmfb_length [dict get $data cmfb_length]
    return $result
}

# ============================================================================
# Output
# ============================================================================

proc ladder::pico {value} {
    return [format "%.4fp" [expr {$value * 1e12}]]
}

proc ladder::micro {value} {
    return [format "%gu" [expr {round($value * 1e7) / 10.0}]]
}

proc ladder::write_param {path source data result} {
    variable banks
    variable bridges

    set lines [list "* [file tail $path] -- written by scripts/ladder.tcl from $source; do not edit"]
    lappend lines [format ".param g0=%s" [micro [dict get $data g0]]]
    set wires {}
    foreach node {v1 i2 v3 i4 v5} {
        lappend wires c_wire_$node=[pico [dict get $data c_wire_$node]]
    }
    lappend lines ".param [join $wires { }]"
    foreach {prefix value node} $banks {
        set bank [dict get $result $prefix]
        lappend lines [format ".param %-18s %-21s %-22s %-19s %-19s %s" \
            ${prefix}_fixed=[pico [dict get $bank fixed]] \
            ${prefix}_switched=[pico [dict get $bank switched]] \
            ${prefix}_parasitic=[pico [dict get $bank parasitic]] \
            ${prefix}_range0=[pico [dict get $bank range0]] \
            ${prefix}_range1=[pico [dict get $bank range1]] \
            ${prefix}_units=[dict get $bank units]]
    }
    foreach name $bridges {
        set bridge [dict get $result $name]
        lappend lines [format ".param %-18s %-21s %s" \
            ${name}_fixed=[pico [dict get $bridge fixed]] \
            ${name}_switched=[pico [dict get $bridge switched]] \
            ${name}_units=[dict get $bridge units]]
    }
    set sizes {}
    dict for {name value} [dict get $result gm] {
        lappend sizes $name=[micro $value]
    }
    lappend lines ".param [join $sizes { }]"
    lappend lines [format ".param cmfb_cross=%g cmfb_length=%g" \
        [dict get $result cmfb_cross] [dict get $result cmfb_length]]

    # Write to a neighbour first, so a failed write leaves the old file whole
    set partial $path.partial
    set handle [open $partial w]
    puts $handle [join $lines \n]
    close $handle
    file rename -force $partial $path
}

proc ladder::main {arguments} {
    if {[llength $arguments] != 2} {
        error "usage: tclsh scripts/ladder.tcl DATAFILE PARAMFILE"
    }
    lassign $arguments source target
    set data [read_data $source]
    check_signs $data
    set result [size $data]
    write_param $target $source $data $result
}

if {[catch {ladder::main $argv} message]} {
    puts stderr "ladder.tcl: $message"
    exit 1
}

#!/usr/bin/env tclsh
# ============================================================================
# wiring.tcl -- wiring capacitance of the extracted core by state
# ============================================================================
#
# Usage: tclsh scripts/wiring.tcl EXTRACTED

package require Tcl 8.6
package provide wiring 1.0

namespace eval wiring {
    namespace export read_netlist classify nodes couplings report

    variable states {V1 I2 V3 I4 V5}

    # State that each bank's bottom net and each bridge's plates join
    variable banks   {xc1 V1 xcl2 I2 xc3 V3 xcl4 I4 xc5 V5}
    variable bridges {xc2 {V1 V3} xc4 {V3 V5}}

    # Nets held by a source outside the core, so ground for a signal
    variable quiet {VDD VGP VGN AGND RANGE_H RANGE_L}

    # Limits of the layout: a coupling between states of at most 5 fF, or
    # straight and crossed sums within 2 fF; P and N within 1 %.
    variable coupling_max   5.0
    variable cancel_max     2.0
    variable symmetry_max   1.0
}

# ============================================================================
# Netlist
# ============================================================================

# Reads the wiring capacitors (Cw*) of one flat subcircuit; returns a dict
# of sorted net pairs -> capacitance in fF.
proc wiring::read_netlist {path} {
    if {![file readable $path]} {
        error "wiring::read_netlist: cannot read $path"
    }
    set handle [open $path r]
    set lines [split [read $handle] \n]
    close $handle

    set pairs [dict create]
    set subcircuits 0
    set ends 0
    set count 0
    set number 0
    foreach line $lines {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $fields 0]]
        if {$first eq ".subckt"} { incr subcircuits }
        if {$first eq ".ends"} { incr ends }
        if {![string match cw* $first]} { continue }
        if {[llength $fields] != 4} {
            error "wiring::read_netlist: $path line $number is not 'Cw net net value': '$line'"
        }
        lassign $fields name a b text
        set value [value $text]
        if {$value eq ""} {
            error "wiring::read_netlist: $path line $number has the value '$text', not a capacitance"
        }
        if {$a eq $b} { continue }
        set key [lsort [list $a $b]]
        dict set pairs $key [expr {([dict exists $pairs $key] ? [dict get $pairs $key] : 0.0) + $value}]
        incr count
    }
    if {$subcircuits != 1 || $ends != 1} {
        error "wiring::read_netlist: $path holds $subcircuits .subckt and $ends .ends lines, not one subcircuit"
    }
    if {$count == 0} {
        error "wiring::read_netlist: $path holds no wiring capacitor"
    }
    return $pairs
}

# Capacitance in fF of a SPICE value with an optional scale suffix, or ""
proc wiring::value {text} {
    set pattern {^([+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)([fFpPnNuU]?)$}
    if {![regexp $pattern $text -> mantissa suffix]} { return "" }
    set scale [dict get {"" 1e15 f 1.0 p 1e3 n 1e6 u 1e9} [string tolower $suffix]]
    set value [expr {double($mantissa) * $scale}]
    if {$value != $value || $value > 1e12} { return "" }
    return $value
}

# ============================================================================
# Nets
# ============================================================================

# Class of a net as {group side role}: group is a state, IN, a quiet net,
# ground or internal; side is p, n or ""; role says what the net is.
proc wiring::classify {net} {
    variable states
    variable banks
    variable bridges
    variable quiet
    if {[regexp {^(V1|I2|V3|I4|V5)([PN])$} $net -> state side]} {
        return [list $state [string tolower $side] node]
    }
    if {[regexp {^S([1-5])([PN])$} $net -> digit side]} {
        return [list [lindex $states [expr {$digit - 1}]] [string tolower $side] sense]
    }
    if {[regexp -nocase {^(xc[a-z]*[0-9])_([pn])_bottom$} $net -> bank side]} {
        set bank [string tolower $bank]
        if {[dict exists $banks $bank]} {
            return [list [dict get $banks $bank] [string tolower $side] bottom]
        }
    }
    if {[regexp -nocase {^(xc[0-9])_([pn])_plate_([ab])$} $net -> bridge side plate]} {
        set bridge [string tolower $bridge]
        if {[dict exists $bridges $bridge]} {
            set state [lindex [dict get $bridges $bridge] [expr {[string tolower $plate] eq "a" ? 0 : 1}]]
            return [list $state [string tolower $side] plate]
        }
    }
    if {$net eq "INP"} { return {IN p input} }
    if {$net eq "INN"} { return {IN n input} }
    if {$net eq "VSS"} { return {ground "" ground} }
    if {$net in $quiet} { return [list $net "" quiet] }
    return {internal "" internal}
}

# ============================================================================
# Figures
# ============================================================================

# Wiring of each state node, its sense net counted as the same net (the
# top level ties them): a dict state -> side -> category -> fF, with the
# categories ground (VSS), quiet, bottom (its own bank bottom net and
# bridge plates), opposite (the other side of its state), states (nets of
# other states and the input), internal and total.
proc wiring::nodes {pairs} {
    variable states
    set figures [dict create]
    foreach state $states {
        foreach side {p n} {
            foreach category {ground quiet bottom opposite states internal total} {
                dict set figures $state $side $category 0.0
            }
        }
    }
    dict for {key value} $pairs {
        set classes [lmap net $key {classify $net}]
        foreach index {0 1} {
            lassign [lindex $classes $index] group side role
            if {$role ni {node sense}} { continue }
            lassign [lindex $classes [expr {1 - $index}]] other_group other_side other_role
            if {$other_group eq $group && $other_side eq $side} {
                if {$other_role in {node sense}} { continue }
                set category bottom
            } elseif {$other_group eq $group} {
                set category opposite
            } elseif {$other_role eq "ground"} {
                set category ground
            } elseif {$other_role eq "quiet"} {
                set category quiet
            } elseif {$other_role eq "internal"} {
                set category internal
            } else {
                set category states
            }
            dict set figures $group $side $category \
                [expr {[dict get $figures $group $side $category] + $value}]
            dict set figures $group $side total \
                [expr {[dict get $figures $group $side total] + $value}]
        }
    }
    return $figures
}

# Bridges and sides that a net belongs to, as a list of {bridge side}: a
# bridge's plates, and the two state nodes that it joins
proc wiring::bridge_of {net} {
    variable bridges
    if {[regexp -nocase {^(xc[0-9])_([pn])_plate_[ab]$} $net -> bridge side]} {
        return [list [list [string tolower $bridge] [string tolower $side]]]
    }
    lassign [classify $net] group side role
    set found {}
    if {$role eq "node"} {
        dict for {bridge joined} $bridges {
            if {$group in $joined} { lappend found [list $bridge $side] }
        }
    }
    return $found
}

# Whether two nets lie on the same side of one bridge, so that their
# coupling is in parallel with the bridge or its switched plates
proc wiring::within_bridge {a b} {
    set second [bridge_of $b]
    foreach one [bridge_of $a] {
        if {$one in $second} { return 1 }
    }
    return 0
}

# Couplings within each bridge: a list of {net net fF}
proc wiring::bridge_couplings {pairs} {
    set rows {}
    dict for {key value} $pairs {
        lassign $key a b
        lassign [classify $a] group_a
        lassign [classify $b] group_b
        if {$group_a ne $group_b && [within_bridge $a $b]} {
            lappend rows [list $a $b $value]
        }
    }
    return [lsort -real -decreasing -index 2 $rows]
}

# Coupling between the nets of two different signal groups (the states and
# the input), leaving out couplings within a bridge: a list of {group group
# straight crossed net net largest}, where straight adds P to P and N to N,
# crossed P to N and N to P, and the largest is the net pair of most
# capacitance.
proc wiring::couplings {pairs} {
    set table [dict create]
    dict for {key value} $pairs {
        lassign $key a b
        if {[within_bridge $a $b]} { continue }
        lassign [classify $a] group_a side_a role_a
        lassign [classify $b] group_b side_b role_b
        if {$side_a eq "" || $side_b eq "" || $group_a eq $group_b} { continue }
        if {[lsort [list $group_a $group_b]] ne [list $group_a $group_b]} {
            lassign [list $a $group_a $side_a $b $group_b $side_b] b group_b side_b a group_a side_a
        }
        set pair [list $group_a $group_b]
        if {![dict exists $table $pair]} {
            dict set table $pair [dict create straight 0.0 crossed 0.0 largest 0.0 nets {}]
        }
        set kind [expr {$side_a eq $side_b ? "straight" : "crossed"}]
        dict set table $pair $kind [expr {[dict get $table $pair $kind] + $value}]
        if {$value > [dict get $table $pair largest]} {
            dict set table $pair largest $value
            dict set table $pair nets [list $a $b]
        }
    }
    set rows {}
    dict for {pair entry} $table {
        lappend rows [list {*}$pair [dict get $entry straight] [dict get $entry crossed] \
            {*}[dict get $entry nets] [dict get $entry largest]]
    }
    return [lsort -real -decreasing -index 6 $rows]
}

# Capacitance of each signal net of a state to a quiet net, P against N:
# a list of {state quiet p n}.
proc wiring::quiet_couplings {pairs} {
    variable states
    variable quiet
    set table [dict create]
    foreach state $states {
        foreach net $quiet {
            dict set table [list $state $net] {0.0 0.0}
        }
    }
    dict for {key value} $pairs {
        lassign $key a b
        foreach {signal other} [list $a $b $b $a] {
            lassign [classify $signal] group side role
            lassign [classify $other] other_group other_side other_role
            if {$other_role ne "quiet" || ![dict exists $table [list $group $other_group]]} { continue }
            lassign [dict get $table [list $group $other_group]] p n
            if {$side eq "p"} { set p [expr {$p + $value}] } else { set n [expr {$n + $value}] }
            dict set table [list $group $other_group] [list $p $n]
        }
    }
    set rows {}
    dict for {key entry} $table {
        lappend rows [list {*}$key {*}$entry]
    }
    return $rows
}

# Wiring of each bank's bottom net and each bridge plate, which float in
# one of the ranges: a list of {net state VSS total}
proc wiring::floating {pairs} {
    set table [dict create]
    dict for {key value} $pairs {
        foreach {net other} [concat $key [lreverse $key]] {
            lassign [classify $net] group side role
            if {$role ni {bottom plate}} { continue }
            if {![dict exists $table $net]} {
                dict set table $net [list $group 0.0 0.0]
            }
            lassign [dict get $table $net] group ground total
            if {$other eq "VSS"} { set ground [expr {$ground + $value}] }
            dict set table $net [list $group $ground [expr {$total + $value}]]
        }
    }
    set rows {}
    foreach net [lsort [dict keys $table]] {
        lappend rows [list $net {*}[dict get $table $net]]
    }
    return $rows
}

# ============================================================================
# Report
# ============================================================================

proc wiring::report {pairs} {
    variable states
    variable coupling_max
    variable cancel_max
    variable symmetry_max
    set lines {}
    set nodes [nodes $pairs]
    foreach state $states {
        foreach side {p n} {
            if {[dict get $nodes $state $side total] <= 0.0} {
                error "wiring::report: the node $state[string toupper $side] has no wiring in the netlist"
            }
        }
    }

    lappend lines "Wiring of each state node in fF, its sense net counted with it"
    lappend lines [format "%-5s %8s %8s %8s %8s %8s %8s %8s %8s" node VSS quiet ground \
        bottom opposite states internal total]
    foreach state $states {
        foreach side {p n} {
            set row [dict get $nodes $state $side]
            set ground [expr {[dict get $row ground] + [dict get $row quiet]}]
            lappend lines [format "%-5s %8.1f %8.1f %8.1f %8.1f %8.1f %8.1f %8.1f %8.1f" \
                $state[string toupper $side] [dict get $row ground] [dict get $row quiet] $ground \
                [dict get $row bottom] [dict get $row opposite] [dict get $row states] \
                [dict get $row internal] [dict get $row total]]
        }
    }

    lappend lines ""
    lappend lines "Symmetry of P and N, and coupling between them, in fF"
    lappend lines [format "%-5s %8s %8s %8s %8s" state P N "diff %" P-N]
    foreach state $states {
        set p [dict get $nodes $state p total]
        set n [dict get $nodes $state n total]
        set difference [expr {200.0 * abs($p - $n) / ($p + $n)}]
        lappend lines [format "%-5s %8.1f %8.1f %8.2f %8.2f %s" $state $p $n $difference \
            [dict get $nodes $state p opposite] [expr {$difference <= $symmetry_max ? "" : "over 1 %"}]]
    }

    lappend lines ""
    lappend lines "Coupling between states in fF: sums P-P plus N-N and P-N plus N-P, largest net pair"
    lappend lines [format "%-9s %9s %9s  %-30s %8s" pair straight crossed "largest pair" largest]
    foreach row [couplings $pairs] {
        lassign $row a b straight crossed net_a net_b largest
        set verdict [expr {$largest <= $coupling_max || abs($straight - $crossed) <= $cancel_max ? "" : "over"}]
        lappend lines [format "%-9s %9.2f %9.2f  %-30s %8.2f %s" $a-$b $straight $crossed \
            "$net_a $net_b" $largest $verdict]
    }

    lappend lines ""
    lappend lines "Coupling within the bridges in fF, in parallel with a bridge or its switched plates"
    foreach row [bridge_couplings $pairs] {
        lassign $row a b value
        lappend lines [format "%-20s %-20s %8.2f" $a $b $value]
    }

    lappend lines ""
    lappend lines "Bank bottom nets and bridge plates in fF, to VSS and in all"
    foreach row [floating $pairs] {
        lassign $row net state ground total
        lappend lines [format "%-20s %-5s %8.1f %8.1f" $net $state $ground $total]
    }

    lappend lines ""
    lappend lines "Coupling of each state to the quiet nets in fF, P and N (listed where they differ by 0.5 fF or more)"
    set listed 0
    foreach row [quiet_couplings $pairs] {
        lassign $row state net p n
        if {abs($p - $n) < 0.5} { continue }
        lappend lines [format "%-5s %-8s %8.2f %8.2f" $state $net $p $n]
        incr listed
    }
    if {$listed == 0} {
        lappend lines "none"
    }
    return [join $lines \n]
}

# ============================================================================
# Command line
# ============================================================================

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv] != 1} {
        puts stderr "usage: tclsh scripts/wiring.tcl EXTRACTED"
        exit 1
    }
    if {[catch {wiring::read_netlist [lindex $::argv 0]} pairs]} {
        puts stderr $pairs
        exit 1
    }
    puts [wiring::report $pairs]
}

#!/usr/bin/env tclsh
# ============================================================================
# core_lvs.tcl -- flat LVS netlist of the drawn filter core
# ============================================================================
#
# Usage: tclsh scripts/core_lvs.tcl OUTPUT ?wells?
#
# With "wells" the isolbox of each composite is kept, for the kit's
# KLayout LVS; signoff's LVS has no such device.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts spice.tcl]

if {[llength $argv] ni {1 2} || ([llength $argv] == 2 && [lindex $argv 1] ne "wells")} {
    puts stderr "usage: tclsh scripts/core_lvs.tcl OUTPUT ?wells?"
    exit 1
}
set output [lindex $argv 0]
set wells  [expr {[llength $argv] == 2}]

# ----------------------------------------------------------------------------
# Core and its leaves
# ----------------------------------------------------------------------------
set sources [list [file join $root netlist ladder.param]]
foreach leaf {gm_cell cmfb cap_bank cap_bridge} {
    lappend sources [file join $root build xschem $leaf.spice]
}
lappend sources [file join $root netlist volgmlp_core.spice]
set library [spice::load $sources]
set ports [dict get $library subckts volgmlp_core_cells ports]

set devices [spice::flatten $library volgmlp_core_cells [expr {$wells ? {} : {isolbox}}]]

# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------
proc micron {value} {
    format %.4fu [expr {$value * 1e6}]
}

set lines {}
foreach device $devices {
    set name X[string map {. _} [dict get $device path]]
    set params [dict get $device params]
    set model [dict get $device model]
    switch -- $model {
        sg13_hv_nmos - sg13_hv_pmos {
            set multiplier [expr {[dict exists $params m] ? int([dict get $params m]) : 1}]
            lappend lines [format "%-28s %s %s w=%s l=%s ng=1 m=%d" $name \
                [join [dict get $device nets]] $model \
                [micron [dict get $params w]] [micron [dict get $params l]] $multiplier]
        }
        cap_cmim {
            lappend lines [format "%-28s %s %s w=%s l=%s m=%d" $name \
                [join [dict get $device nets]] $model \
                [micron [dict get $params w]] [micron [dict get $params l]] \
                [expr {int([dict get $params m])}]]
        }
        isolbox {
            lappend lines [format "%-28s %s %s w=%s l=%s" $name \
                [join [dict get $device nets]] $model \
                [micron [dict get $params w]] [micron [dict get $params l]]]
        }
        default {
            puts stderr "core_lvs.tcl: [dict get $device path] is a $model, which the layout does not draw"
            exit 1
        }
    }
}

file mkdir [file dirname $output]
set handle [open $output w]
puts $handle "* volgmlp_core LVS netlist -- written by scripts/core_lvs.tcl; do not edit"
puts $handle ".subckt volgmlp_core [join $ports]"
puts $handle [join $lines \n]
puts $handle ".ends volgmlp_core"
close $handle

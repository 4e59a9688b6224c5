#!/usr/bin/env tclsh
# ============================================================================
# netlist.tcl -- SPICE netlists of the leaf schematics
# ============================================================================
#
# Usage: tclsh scripts/netlist.tcl OUTDIR CELL ...
#
# xschem writes the parameters of a subcircuit only when it netlists the
# cell from a parent, so each cell is placed alone in a wrapper schematic
# and its .subckt block is cut out of the wrapper's netlist.

proc fail {message} {
    puts stderr "netlist.tcl: $message"
    exit 1
}

if {[llength $argv] < 2} {
    fail "usage: tclsh scripts/netlist.tcl OUTDIR CELL ..."
}
if {![info exists env(PDK_ROOT)]} {
    fail "PDK_ROOT is not set"
}

set root     [file normalize [file join [file dirname [info script]] ..]]
set outdir   [file normalize [lindex $argv 0]]
set rcfile   [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech xschem xschemrc]
set env(PDK) ihp-sg13g2
file mkdir $outdir [file join $outdir wrap]

foreach cell [lrange $argv 1 end] {
    set schematic [file join $root cells $cell.sch]
    set symbol    [file join $root cells $cell.sym]
    foreach path [list $schematic $symbol] {
        if {![file exists $path]} { fail "missing $path" }
    }

    # Wrapper schematic
    set wrapper [file join $outdir wrap $cell.sch]
    set handle [open $wrapper w]
    puts $handle "v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}"
    puts $handle "C {$symbol} 0 0 0 0 {name=xwrap}"
    close $handle

    # Netlist through xschem
    set raw [file join $outdir wrap $cell.spice]
    file delete -force $raw
    if {[catch {exec xschem -n -s -q -x --rcfile $rcfile \
            --tcl "append XSCHEM_LIBRARY_PATH :[file join $root cells]" \
            -o [file join $outdir wrap] -N $cell.spice $wrapper 2>@1} message]} {
        fail "xschem failed on $cell: $message"
    }
    if {![file exists $raw]} { fail "xschem wrote no netlist for $cell" }

    # Subcircuit block
    set handle [open $raw r]
    set text [read $handle]
    close $handle
    set start [string first ".subckt $cell " $text]
    if {$start < 0} { fail "no .subckt $cell in the netlist of $cell" }
    set stop [string first "\n.ends" $text $start]
    if {$stop < 0} { fail "no .ends after .subckt $cell" }
    set block [string range $text $start [expr {$stop + 5}]]
    if {[regexp {IS MISSING|ERROR} $block]} {
        fail "xschem reported an error inside $cell"
    }

    set target [file join $outdir $cell.spice]
    set handle [open $target w]
    puts $handle "* $cell -- netlisted by xschem from cells/$cell.sch; do not edit"
    puts $handle $block
    close $handle
}

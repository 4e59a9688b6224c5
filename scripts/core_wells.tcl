#!/usr/bin/env tclsh
# ============================================================================
# core_wells.tcl -- extracted core plus one isolbox per drawn well
# ============================================================================
#
# Usage: tclsh scripts/core_wells.tcl EXTRACTED WELLS OUTPUT
#
# Magic extracts no isolbox, so the well junctions are added here: one
# isolbox per isolated p-well, on the body net of the well's nMOS, sized
# from the outer edge of the drawn NWell ring (WELLS holds one
# "height width" line in microns per drawn well).

if {[llength $argv] != 3} {
    puts stderr "usage: tclsh scripts/core_wells.tcl EXTRACTED WELLS OUTPUT"
    exit 1
}
lassign $argv extracted wells output

proc fail {message} {
    puts stderr "core_wells.tcl: $message"
    exit 1
}

proc lines_of {path} {
    if {![file readable $path]} { fail "cannot read $path" }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return [split $text \n]
}

# ----------------------------------------------------------------------------
# Isolated wells: body nets of nMOS that are not on the substrate
# ----------------------------------------------------------------------------
set netlist [lines_of $extracted]
set bodies {}
set ends 0
foreach line $netlist {
    set fields [regexp -all -inline {\S+} $line]
    if {[string tolower [lindex $fields 0]] eq ".ends"} { incr ends }
    if {[llength $fields] < 6 || [lindex $fields 5] ne "sg13_hv_nmos"} { continue }
    set body [lindex $fields 4]
    if {$body ne "VSS" && $body ni $bodies} { lappend bodies $body }
}
if {$ends != 1} { fail "$extracted holds $ends .ends lines, not one subcircuit" }

set sizes {}
foreach line [lines_of $wells] {
    if {[string trim $line] eq ""} { continue }
    if {[llength $line] != 2 || ![string is double -strict [lindex $line 0]] || ![string is double -strict [lindex $line 1]]} {
        fail "$wells has the line '$line', not a height and a width"
    }
    lappend sizes $line
}
if {[llength $sizes] != [llength $bodies]} {
    fail "[llength $sizes] drawn wells but [llength $bodies] isolated nMOS bodies in $extracted"
}

# ----------------------------------------------------------------------------
# Netlist with the junctions
# ----------------------------------------------------------------------------
file mkdir [file dirname $output]
set handle [open $output w]
puts $handle "* volgmlp_core with well junctions -- written by scripts/core_wells.tcl; do not edit"
set index 0
foreach line $netlist {
    if {[string tolower [lindex [regexp -all -inline {\S+} $line] 0]] eq ".ends"} {
        foreach body $bodies size $sizes {
            lassign $size height width
            puts $handle [format "Xwell%d %s %s VSS isolbox w=%.3fu l=%.3fu" $index $body $body $height $width]
            incr index
        }
    }
    puts $handle $line
}
close $handle

#!/usr/bin/env tclsh
# ============================================================================
# core_wells.tcl -- core bench on the extraction with well junctions
# ============================================================================
#
# Usage: tclsh benches/core_wells.tcl NETLIST OUTDIR
#
# Runs benches/core.tcl at the three corners of the core's specification
# in both ranges on a netlist that signoff refuses as an extraction (it
# holds isolbox devices), with a model header of the kit's corner
# libraries and the kit's .spiceinit, which loads the compiled MOS models.

set root [file normalize [file join [file dirname [info script]] ..]]
if {[llength $argv] != 2} {
    puts stderr "usage: tclsh benches/core_wells.tcl NETLIST OUTDIR"
    exit 1
}
lassign $argv netlist outdir
set netlist [file normalize $netlist]
if {![file readable $netlist]} {
    puts stderr "core_wells.tcl: cannot read $netlist"
    exit 1
}
if {![info exists env(PDK_ROOT)]} {
    puts stderr "core_wells.tcl: PDK_ROOT is not set"
    exit 1
}
set env(PDK) ihp-sg13g2
set models [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
set init   [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
if {![file readable $init]} {
    puts stderr "core_wells.tcl: cannot read $init"
    exit 1
}

# Corner: process, supply, temperature, passives
set corners {
    tt      {tt 3.3  27 typ}
    ss_cold {ss 3.0 -40 wcs}
    ff_hot  {ff 3.6 125 bcs}
}

dict for {corner values} $corners {
    lassign $values process vdd temp passives
    foreach range {0 1} {
        set dir [file normalize [file join $outdir ${corner}_range_$range]]
        file delete -force $dir
        file mkdir $dir
        set header [file join $dir header.spice]
        set handle [open $header w]
        puts $handle "* $corner range=$range"
        foreach {lib section} [list cornerMOSlv.lib mos_$process cornerMOShv.lib mos_$process \
                                    cornerRES.lib res_$passives cornerCAP.lib cap_$passives \
                                    cornerHBT.lib hbt_$passives cornerDIO.lib dio_$process] {
            puts $handle ".lib [file join $models $lib] $section"
        }
        puts $handle ".option seed=1 gear reltol=1e-4 rshunt=1e12"
        puts $handle ".temp $temp"
        puts $handle ".param vdd=$vdd"
        puts $handle ".param range=$range"
        close $handle
        set env(SIGNOFF_HEADER)  $header
        set env(SIGNOFF_NETLIST) $netlist
        set env(SIGNOFF_DIR)     $dir
        set env(SIGNOFF_RANGE)   $range
        set env(SIGNOFF_VDD)     $vdd
        file copy $init [file join $dir .spiceinit]
        cd $dir
        if {[catch {exec tclsh [file join $root benches core.tcl] 2>@1} output]} {
            puts stderr "core_wells.tcl: the core bench failed at $corner in range $range: $output"
            exit 1
        }
        foreach line [split $output \n] {
            puts "$corner range=$range: $line"
        }
    }
}

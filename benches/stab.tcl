#!/usr/bin/env tclsh
# ============================================================================
# stab.tcl -- phase margins of every feedback loop
# ============================================================================

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches deck.tcl]
require_env {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR}

# Each deck opens its loop in its own way; see the deck.
set loops {
    stab_vgp   pm_vgp_deg
    stab_vgn   pm_vgn_deg
    stab_agnd  pm_agnd_deg
    stab_out   pm_out_deg
    stab_cm    pm_cmfb_deg
}

foreach {deck figure} $loops {
    set handle [open [file join $root benches $deck.sp] r]
    set body [read $handle]
    close $handle
    set output [run_deck $deck "[deck_head $deck {} {}]$body"]
    puts [format "%s = %.3f" $figure [printed $output $figure]]
}

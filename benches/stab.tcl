#!/usr/bin/env tclsh
# ============================================================================
# stab.tcl -- phase margins of every feedback loop
# ============================================================================

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts loop.tcl]
source [file join $root benches deck.tcl]
require_env {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR}

# The schematic of the core is left out where the cells hold its extraction
proc read_deck {deck} {
    global root
    set handle [open [file join $root benches $deck.sp] r]
    set body [read $handle]
    close $handle
    if {[extracted_core] ne ""} {
        regsub -all -line {^\.include netlist/volgmlp_core\.spice$} $body "" body
    }
    return $body
}

report_core

# ----------------------------------------------------------------------------
# Buffers
# ----------------------------------------------------------------------------
# Each deck opens its loop in its own way; see the deck. The VG buffers
# are taken at the taps of code 0 and code 63, or where a line cannot
# regulate at a code's tap, at the highest tap below it that regulates.
set loops {
    stab_vgp   {vsp_code0_v vsp_code63_v vsp_used_code0_v vsp_used_code63_v
                pm_vgp_code0_deg pm_vgp_code63_deg pm_vgp_deg}
    stab_vgn   {vsn_code0_v vsn_code63_v vsn_used_code0_v vsn_used_code63_v
                pm_vgn_code0_deg pm_vgn_code63_deg pm_vgn_deg}
    stab_agnd  pm_agnd_deg
    stab_out   pm_out_deg
}

foreach {deck figures} $loops {
    set output [run_deck $deck "[deck_head $deck {} {}][read_deck $deck]"]
    foreach figure $figures {
        puts [format "%s = %.4f" $figure [printed $output $figure]]
    }
}

# ----------------------------------------------------------------------------
# Common-mode loops
# ----------------------------------------------------------------------------
# Loop name, node pair and sense pair in stab_cm.sp
set cm_loops {
    v1  c1_v1  c1_s1
    i2  c2_i2  c2_s2
    v3  c3_v3  c3_s3
    i4  c4_i4  c4_s4
    v5  c5_v5  c5_s5
}

# The gyrator loops are positive feedback in common mode, so the opened I2,
# V3 and I4 loops have a right-half-plane pole; loop.tcl takes the margins
# by the Nyquist criterion for that reason. The sweep starts at 10 Hz,
# where every loop's return ratio is real.
set control ".control\nset num_threads=1\nset wr_singlescale\nac dec 40 10 1g\n"
foreach {name node sense} $cm_loops {
    set data($name) [file join $env(SIGNOFF_DIR) stab_cm_$name.txt]
    file delete $data($name)
    append control "let return_$name = -(v(${node}p) + v(${node}n)) / (v(${sense}p) + v(${sense}n))\n"
    append control "wrdata $data($name) return_$name\n"
}
append control ".endc\n.end\n"
run_deck stab_cm "[deck_head stab_cm {} {}][read_deck stab_cm]$control"

set phase_margins {}
set gain_margins  {}
foreach {name node sense} $cm_loops {
    if {[catch {
        lassign [loop::read_response $data($name)] freqs reals imags
        loop::margins $freqs $reals $imags
    } figures]} {
        fail "common-mode loop $name: $figures"
    }
    puts [format "cm_return_%s = %.4f" $name [dict get $figures dc_return]]
    puts [format "cm_gain_margin_%s_db = %.3f" $name [dict get $figures gain_margin_db]]
    puts [format "cm_unity_%s_hz = %.4g" $name [dict get $figures unity_hz]]
    puts [format "pm_cm_%s_deg = %.3f" $name [dict get $figures phase_margin]]
    if {[dict get $figures closed_poles] != 0} {
        puts "note: the closed common-mode loop $name has [dict get $figures closed_poles] poles in the right half plane"
    }
    lappend phase_margins $name [dict get $figures phase_margin]
    lappend gain_margins  $name [dict get $figures gain_margin_db]
}

lassign [loop::least $phase_margins] name value
puts [format "pm_cmfb_deg = %.3f" $value]
puts "note: the least phase margin is the $name loop's"
lassign [loop::least $gain_margins] name value
puts [format "cm_gain_margin_db = %.3f" $value]
puts "note: the least DC gain margin is the $name loop's"

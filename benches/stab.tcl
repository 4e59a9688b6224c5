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
# The taps come from one operating point of the DAC at both end codes.
set output [run_deck stab_taps "[deck_head stab_taps {} {}][read_deck stab_taps]"]
foreach line {vsp vsn} {
    foreach code {0 63} {
        set tap($line,$code) [printed $output ${line}_code${code}_v]
    }
}

set loops {
    stab_vgp   vsp  {vsp_code0_v vsp_code63_v vsp_used_code0_v vsp_used_code63_v
                     pm_vgp_code0_deg pm_vgp_code63_deg pm_vgp_deg}
    stab_vgn   vsn  {vsn_code0_v vsn_code63_v vsn_used_code0_v vsn_used_code63_v
                     pm_vgn_code0_deg pm_vgn_code63_deg pm_vgn_deg}
    stab_agnd  {}   pm_agnd_deg
    stab_out   {}   pm_out_deg
}

foreach {deck line figures} $loops {
    set params {}
    if {$line ne ""} {
        dict set params tap_code0  $tap($line,0)
        dict set params tap_code63 $tap($line,63)
    }
    set output [run_deck $deck "[deck_head $deck {} $params][read_deck $deck]"]
    foreach figure $figures {
        puts [format "%s = %.4f" $figure [printed $output $figure]]
    }
}

# ----------------------------------------------------------------------------
# Common-mode loops
# ----------------------------------------------------------------------------
# Loop name, node pair, sense pair and injection sources in stab_cm.sp
set cm_loops {
    v1  v1  s1  vinj1
    i2  i2  s2  vinj2
    v3  v3  s3  vinj3
    i4  i4  s4  vinj4
    v5  v5  s5  vinj5
}

# The gyrator loops are positive feedback in common mode, so the opened I2,
# V3 and I4 loops have a right-half-plane pole; loop.tcl takes the margins
# by the Nyquist criterion for that reason. Each loop has an analysis of
# its own, with only its pair of sources excited. The sweep starts at
# 100 Hz, where every loop's return ratio is real, and ends at 100 MHz,
# over a decade above the highest unity crossing. loop::margins stops the
# run where the return ratio is not yet real at the first point or the
# loop gain not below one at the last.
set sweep "ac dec 20 100 100meg"
set sources {}
foreach {name node sense source} $cm_loops { lappend sources $source }

set control ".control\nset num_threads=1\nset wr_singlescale\n"
foreach {name node sense source} $cm_loops {
    set data($name) [file join $env(SIGNOFF_DIR) stab_cm_$name.txt]
    file delete $data($name)
    foreach other $sources {
        set magnitude [expr {$other eq $source ? 1 : 0}]
        append control "alter ${other}_p acmag=$magnitude\n"
        append control "alter ${other}_n acmag=$magnitude\n"
    }
    append control "$sweep\n"
    append control "let return_$name = -(v(${node}p) + v(${node}n)) / (v(${sense}p) + v(${sense}n))\n"
    append control "wrdata $data($name) return_$name\n"
}
append control ".endc\n.end\n"
run_deck stab_cm "[deck_head stab_cm {} {}][read_deck stab_cm]$control"

# Phase margin of every loop. A loop with T(0) < 0 latches once its gain
# falls by |T(0)|, so only those loops give the DC gain margin; the others
# print their DC loop gain, and every loop its gain margin at -180 deg
# where T crosses the negative real axis within the sweep.
set phase_margins {}
set returns       {}
foreach {name node sense source} $cm_loops {
    if {[catch {
        lassign [loop::read_response $data($name)] freqs reals imags
        loop::margins $freqs $reals $imags
    } figures]} {
        fail "common-mode loop $name: $figures"
    }
    set dc [dict get $figures dc_return]
    puts [format "cm_return_%s = %.4f" $name $dc]
    if {$dc < 0.0} {
        puts [format "cm_dc_gain_margin_%s_db = %.3f" $name [dict get $figures dc_gain_margin_db]]
    } else {
        puts [format "cm_dc_loop_gain_%s_db = %.3f" $name [expr {20.0 * log10($dc)}]]
    }
    if {[dict get $figures gain_margin_180_db] ne ""} {
        puts [format "cm_gain_margin_180_%s_db = %.3f" $name [dict get $figures gain_margin_180_db]]
    } else {
        puts "note: the $name loop has no crossing of -180 deg below unity gain up to 100 MHz"
    }
    puts [format "cm_unity_%s_hz = %.4g" $name [dict get $figures unity_hz]]
    puts [format "pm_cm_%s_deg = %.3f" $name [dict get $figures phase_margin]]
    if {[dict get $figures closed_poles] != 0} {
        puts "note: the closed common-mode loop $name has [dict get $figures closed_poles] poles in the right half plane"
    }
    lappend phase_margins $name [dict get $figures phase_margin]
    lappend returns       $name $dc
}

lassign [loop::least $phase_margins] name value
puts [format "pm_cmfb_deg = %.3f" $value]
puts "note: the least phase margin is the $name loop's"
if {[catch {loop::latch_margin $returns} least]} {
    fail "common-mode loops: $least"
}
lassign $least name value
puts [format "cm_gain_margin_db = %.3f" $value]
puts "note: the least DC gain margin is the $name loop's, among the loops with T(0) < 0"

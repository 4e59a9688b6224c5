#!/usr/bin/env tclsh
# ============================================================================
# core.tcl -- drawn core alone, VG searched for the nominal cutoff
# ============================================================================
#
# Usage: tclsh benches/core.tcl
#
# The core's VG lines come from bench sources at AGND plus and minus a
# drive voltage, searched in 2 mV steps up to the rails, and its outputs
# carry the input of the two output buffers, biased by the bias cell from
# a bench current.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts trim.tcl]
source [file join $root benches deck.tcl]

# ----------------------------------------------------------------------------
# Run environment
# ----------------------------------------------------------------------------
require_env {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_RANGE SIGNOFF_VDD}
set range [expr {int(round($env(SIGNOFF_RANGE)))}]
if {$range ni {0 1}} { fail "range $env(SIGNOFF_RANGE) is neither 0 nor 1" }
set vdd $env(SIGNOFF_VDD)
if {![string is double -strict $vdd] || $vdd <= 0} { fail "supply '$vdd' is not a positive number" }
set fnominal [expr {$range == 0 ? 1.0e6 : 250.0e3}]
set workdir  $env(SIGNOFF_DIR)

set drive_low  1.0
set drive_step 0.002
set codes [expr {int(floor(($vdd / 2.0 - $drive_low) / $drive_step + 1e-9))}]
if {$codes < 2} { fail "a $vdd V supply leaves no span of drive above $drive_low V" }

# ----------------------------------------------------------------------------
# Sweeps
# ----------------------------------------------------------------------------
set loads {build/xschem/bias.spice build/xschem/out_buffer.spice}

proc drive {code} {
    global drive_low drive_step
    expr {$drive_low + $code * $drive_step}
}

proc sweep {code} {
    global range fnominal workdir loads
    set name ac_drive$code
    set data [file join $workdir $name.txt]
    if {[file exists $data]} {
        return [trim::read_sweep $data]
    }
    set text [deck_head "volgmlp_core AC sweep, $name" $loads \
        [dict create drive [drive $code] range $range]]
    append text "vsupply     vdd     0        {vdd}\n"
    append text "vagnd       agnd    0        {vdd/2}\n"
    append text "vgp         vgp     0        {vdd/2 + drive}\n"
    append text "vgn         vgn     0        {vdd/2 - drive}\n"
    append text "vrange_h    range_h 0        {range*vdd}\n"
    append text "vrange_l    range_l 0        {(1 - range)*vdd}\n"
    append text "vinp        inp     0        dc {vdd/2} ac 0.5\n"
    append text "vinn        inn     0        dc {vdd/2} ac 0.5 180\n"
    append text "ibias_src   vdd     ibias    10u\n"
    append text "xbias       ibias nb pb vdd 0                     bias\n"
    append text "xcore       inp inn\n"
    append text "+           v1p v1n i2p i2n v3p v3n i4p i4n v5p v5n\n"
    append text "+           v1p v1n i2p i2n v3p v3n i4p i4n v5p v5n\n"
    append text "+           vgp vgn agnd range_h range_l vdd 0  volgmlp_core\n"
    append text "xoutp       v5p outp nb vdd 0                     out_buffer\n"
    append text "xoutn       v5n outn nb vdd 0                     out_buffer\n"
    append text "rload_p     outp    loadp    500\n"
    append text "cload_p     loadp   0        5p\n"
    append text "rload_n     outn    loadn    500\n"
    append text "cload_n     loadn   0        5p\n"
    append text ".control\n"
    append text "set num_threads=1\n"
    append text "set wr_singlescale\n"
    append text "ac dec 40 [expr {$fnominal / 1000.0}] [expr {$fnominal * 60.0}]\n"
    append text "wrdata $data vdb(v5p,v5n)\n"
    append text ".endc\n.end\n"
    run_deck $name $text
    return [trim::read_sweep $data]
}

proc cutoff {code} {
    global fnominal
    lassign [sweep $code] freqs gains
    return [dict get [trim::measure $freqs $gains $fnominal] fc]
}

# ----------------------------------------------------------------------------
# Drive search and figures
# ----------------------------------------------------------------------------
set found [trim::search cutoff $fnominal 0 $codes]
set code  [dict get $found code]
if {[dict get $found clipped]} {
    puts "note: the nominal cutoff lies outside the drive span; the figures are at [format %.3f [drive $code]] V"
}
lassign [sweep $code] freqs gains
set figures [trim::measure $freqs $gains $fnominal]
puts [format "drive_mv = %.1f" [expr {1000.0 * [drive $code]}]]
foreach name {fc_err_pct ripple_db atten_db} {
    puts [format "%s = %.4f" $name [dict get $figures $name]]
}

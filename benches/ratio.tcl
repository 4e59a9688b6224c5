#!/usr/bin/env tclsh
# ============================================================================
# ratio.tcl -- cutoff of both ranges at range 0's code
# ============================================================================
#
# Usage: tclsh benches/ratio.tcl
#
# The code is searched in range 0 unless SIGNOFF_CODE gives it.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts trim.tcl]
source [file join $root benches deck.tcl]

# ----------------------------------------------------------------------------
# Run environment
# ----------------------------------------------------------------------------
require_env {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR}
set workdir $env(SIGNOFF_DIR)
set nominal {0 1.0e6 1 250.0e3}

set macro {netlist/ladder.param netlist/volgmlp_core.spice
           netlist/volgmlp.spice benches/fixture.spice}

# ----------------------------------------------------------------------------
# Sweeps
# ----------------------------------------------------------------------------
# One AC sweep at a code and range from fc/100 to 60 fc, as {freqs gains_db}.
# The search reads the cutoff at a quarter of the final density.
proc sweep {range code density} {
    global workdir macro nominal
    set fnominal [dict get $nominal $range]
    set name ac_range${range}_code${code}_d$density
    set path [file join $workdir $name.txt]
    if {![file exists $path]} {
        set text [deck_head "volgmlp AC sweep, $name" $macro \
            [dict create code $code range $range ac_in 1]]
        append text ".control\n"
        append text "set num_threads=1\n"
        append text "set wr_singlescale\n"
        append text "ac dec $density [expr {$fnominal / 100.0}] [expr {$fnominal * 60.0}]\n"
        append text "wrdata $path vdb(outp,outn)\n"
        append text ".endc\n.end\n"
        run_deck $name $text
    }
    return [trim::read_sweep $path]
}

proc cutoff {range code {density 250}} {
    global nominal
    lassign [sweep $range $code $density] freqs gains
    return [dict get [trim::measure $freqs $gains [dict get $nominal $range]] fc]
}

# ----------------------------------------------------------------------------
# Code and figures
# ----------------------------------------------------------------------------
report_core
if {[info exists env(SIGNOFF_CODE)]} {
    set code [expr {int(round($env(SIGNOFF_CODE)))}]
    if {$code < 0 || $code > 63} { fail "code $env(SIGNOFF_CODE) lies outside 0 to 63" }
} else {
    set found [trim::search {cutoff 0} [dict get $nominal 0] 0 63]
    set code [dict get $found code]
}
puts "code = $code"

set fc0 [cutoff 0 $code 1000]
set fc1 [cutoff 1 $code 1000]
set error0 [expr {100.0 * ($fc0 / [dict get $nominal 0] - 1.0)}]
set error1 [expr {100.0 * ($fc1 / [dict get $nominal 1] - 1.0)}]
puts [format "fc_err_pct_range0 = %.4f" $error0]
puts [format "fc_err_pct_range1 = %.4f" $error1]
puts [format "ratio_err_pct = %.4f" [expr {100.0 * (4.0 * $fc1 / $fc0 - 1.0)}]]

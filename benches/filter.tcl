#!/usr/bin/env tclsh
# ============================================================================
# filter.tcl -- trim search, then the final sweep or transient
# ============================================================================
#
# Usage: tclsh benches/filter.tcl trim|thd|reject|supply|overload

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts trim.tcl]
source [file join $root benches deck.tcl]

# ----------------------------------------------------------------------------
# Run environment
# ----------------------------------------------------------------------------
set mode [lindex $argv 0]
if {$mode ni {trim thd reject supply overload}} {
    fail "usage: tclsh benches/filter.tcl trim|thd|reject|supply|overload"
}
require_env {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_RANGE}
set range [expr {int(round($env(SIGNOFF_RANGE)))}]
if {$range ni {0 1}} { fail "range $env(SIGNOFF_RANGE) is neither 0 nor 1" }
set fnominal [expr {$range == 0 ? 1.0e6 : 250.0e3}]
set workdir  $env(SIGNOFF_DIR)

# Front-end parameters given by the run, passed to every deck. The
# common-mode ripple sits at 2 fc, where the rejection is read.
set stimulus [dict create]
foreach {variable name} {SIGNOFF_CM_OFFSET cm_offset SIGNOFF_CM_RIPPLE cm_ripple_amp
                         SIGNOFF_AGND_LOAD agnd_load} {
    if {![info exists env($variable)]} { continue }
    if {![trim::finite $env($variable)]} {
        fail "$variable is '$env($variable)', not a number"
    }
    dict set stimulus $name $env($variable)
}
if {[dict exists $stimulus cm_ripple_amp]} {
    dict set stimulus cm_ripple_freq [expr {2.0 * $fnominal}]
}

# ----------------------------------------------------------------------------
# Sweeps
# ----------------------------------------------------------------------------
set macro {netlist/ladder.param netlist/volgmlp_core.spice
           netlist/volgmlp.spice benches/fixture.spice}

# One AC sweep at a code, returned as {freqs gains_db}; each sweep runs
# once. Sweep the whole span from fc/100 to 60 fc in one analysis at the
# given density, because each analysis recomputes the operating point,
# which takes longer than a thousand points a decade. A supply other than
# the corner's own is given as the third argument.
proc sweep {code {density 1000} {supply ""}} {
    global range fnominal workdir macro stimulus
    set name ac_code${code}_d$density
    set params [dict merge $stimulus [dict create code $code range $range ac_in 1]]
    if {$supply ne ""} {
        append name _vdd$supply
        dict set params vdd $supply
    }
    set path [file join $workdir $name.txt]
    if {![file exists $path]} {
        set text [deck_head "volgmlp AC sweep, $name" $macro $params]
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

# The search reads the cutoff at a quarter of the final density, which
# places it within 0.05%.
proc cutoff {code} {
    global fnominal
    lassign [sweep $code 250] freqs gains
    return [dict get [trim::measure $freqs $gains $fnominal] fc]
}

# ----------------------------------------------------------------------------
# Ripple rejection
# ----------------------------------------------------------------------------
# The ripple tone at 2 fc is the 10th harmonic of the fc/5 signal tone.
# Six signal periods are run because the slowest pole's transient has
# fallen by about 90 dB when fourier reads the last one. With
# states set, the mean input and state common modes against AGND over the
# last signal period are printed too, and the largest state excursion.
proc rejection {code states} {
    global range fnominal macro stimulus
    set tone   [expr {$fnominal / 5.0}]
    set period [expr {1.0 / $tone}]
    set stop   [expr {6.0 * $period}]
    set text [deck_head "volgmlp rejection, code $code" $macro [dict merge $stimulus [dict create \
        code $code range $range tone1_amp 0.1 tone1_freq $tone \
        tone2_amp 0.1 tone2_freq [expr {10.0 * $tone}]]]]
    append text ".control\n"
    append text "set num_threads=1\n"
    append text "set nfreqs=11\n"
    append text "tran [expr {$period / 1000.0}] $stop 0 [expr {$period / 1000.0}]\n"
    append text "fourier $tone v(outp,outn)\n"
    append text "let spectrum = fourier11\n"
    append text "let rejection_db = 20*log10(spectrum\[1\]\[1\] / spectrum\[1\]\[10\])\n"
    append text "print rejection_db\n"
    if {$states} {
        set window "from=[expr {$stop - $period}] to=$stop"
        append text "let cm_input = (v(inp) + v(inn))/2 - v(agnd)\n"
        append text "let agnd_error = v(agnd) - v(vdd)/2\n"
        foreach vector {cm_input agnd_error} {
            append text "let ${vector}_avg = 1e9\n"
            append text "meas tran ${vector}_avg avg $vector $window\n"
            append text "let ${vector}_mv = ${vector}_avg*1e3\n"
            append text "print ${vector}_mv\n"
        }
        append text "let peaks = vector(5)\n"
        set index 0
        foreach state {v1 i2 v3 i4 v5} {
            append text "let cm_$state = (v(xdut.${state}p) + v(xdut.${state}n))/2 - v(agnd)\n"
            append text "let cm_${state}_size = abs(cm_$state)\n"
            append text "let cm_${state}_avg = 1e9\n"
            append text "let cm_${state}_peak = 1e9\n"
            append text "meas tran cm_${state}_avg avg cm_$state $window\n"
            append text "meas tran cm_${state}_peak max cm_${state}_size $window\n"
            append text "let cm_error_${state}_mv = cm_${state}_avg*1e3\n"
            append text "let peaks\[$index\] = cm_${state}_peak\n"
            append text "print cm_error_${state}_mv\n"
            incr index
        }
        append text "let cm_peak_mv = vecmax(peaks)*1e3\n"
        append text "print cm_peak_mv\n"
    }
    append text ".endc\n.end\n"
    return [run_deck reject_code$code $text]
}

# ----------------------------------------------------------------------------
# Trim search
# ----------------------------------------------------------------------------
report_core
set found [trim::search cutoff $fnominal 0 63]
set code  [dict get $found code]
puts "code = $code"
if {[dict exists $found flat] && [dict get $found flat]} {
    puts "note: the cutoff does not move with the code; the figures are at code $code"
} elseif {[dict get $found clipped]} {
    puts "note: the nominal cutoff lies outside the trim range; code $code is an end code"
} elseif {[dict exists $found flat_top]} {
    puts "note: the cutoff stops rising at code [dict get $found flat_top] or below (a VG line at its rail); code $code is the nearest code up to that flat top"
}

# ----------------------------------------------------------------------------
# Final figures
# ----------------------------------------------------------------------------
switch -- $mode {
    trim {
        lassign [sweep $code] freqs gains
        set figures [trim::measure $freqs $gains $fnominal]
        lassign [trim::notches $freqs $gains [dict get $figures fc]] notch_1 notch_2
        dict set figures notch_1_fc $notch_1
        dict set figures notch_2_fc $notch_2
        foreach name {fc_err_pct ripple_db atten_db notch_1_fc notch_2_fc} {
            puts [format "%s = %.4f" $name [dict get $figures $name]]
        }

        # The same figures from a sweep of twice the density
        lassign [sweep $code 2000] freqs gains
        set doubled [trim::measure $freqs $gains $fnominal]
        lassign [trim::notches $freqs $gains [dict get $doubled fc]] notch_1 notch_2
        dict set doubled notch_1_fc $notch_1
        dict set doubled notch_2_fc $notch_2
        set shift_db 0.0
        foreach name {ripple_db atten_db} {
            set shift_db [expr {max($shift_db, abs([dict get $doubled $name] - [dict get $figures $name]))}]
        }
        set shift_pct [expr {abs([dict get $doubled fc_err_pct] - [dict get $figures fc_err_pct])}]
        foreach name {notch_1_fc notch_2_fc} {
            set shift_pct [expr {max($shift_pct, 100.0 * abs([dict get $doubled $name] / [dict get $figures $name] - 1.0))}]
        }
        puts [format "density_shift_db = %.4f" $shift_db]
        puts [format "density_shift_pct = %.4f" $shift_pct]
    }
    thd {
        # Input scaled by the AC gain at fc/5, for 0.4 Vpp differential out
        set tone [expr {$fnominal / 5.0}]
        set period [expr {1.0 / $tone}]
        lassign [sweep $code] freqs gains
        set amplitude [expr {0.2 / pow(10.0, [trim::gain_at $freqs $gains $tone] / 20.0)}]
        set text [deck_head "volgmlp THD, code $code" $macro [dict merge $stimulus [dict create \
            code $code range $range tone1_amp $amplitude tone1_freq $tone]]]
        append text ".control\n"
        append text "set num_threads=1\n"
        append text "tran [expr {$period / 400.0}] [expr {6.0 * $period}] 0 [expr {$period / 400.0}]\n"
        append text "fourier $tone v(outp,outn)\n"
        append text "let spectrum = fourier11\n"
        append text "let harmonics = sqrt(spectrum\[1\]\[2\]^2 + spectrum\[1\]\[3\]^2 + spectrum\[1\]\[4\]^2 + spectrum\[1\]\[5\]^2 + spectrum\[1\]\[6\]^2 + spectrum\[1\]\[7\]^2 + spectrum\[1\]\[8\]^2 + spectrum\[1\]\[9\]^2)\n"
        append text "let thd_dbc = 20*log10(harmonics / spectrum\[1\]\[1\])\n"
        append text "let out_vpp = 2*spectrum\[1\]\[1\]\n"
        append text "print thd_dbc out_vpp\n"
        append text ".endc\n.end\n"
        set output [run_deck thd_code$code $text]
        foreach name {thd_dbc out_vpp} {
            puts [format "%s = %.4f" $name [printed $output $name]]
        }
    }
    reject {
        set output [rejection $code 0]
        puts [format "rejection_db = %.4f" [printed $output rejection_db]]
    }
    supply {
        # Firmware holds one code from 3.0 to 3.6 V, so the code found at
        # the corner's own supply is kept while the supply moves.
        set worst 0.0
        foreach supply {3.0 3.3 3.6} {
            lassign [sweep $code 1000 $supply] freqs gains
            set error [dict get [trim::measure $freqs $gains $fnominal] fc_err_pct]
            puts [format "fc_err_pct_%sv = %.4f" [string map {. p} $supply] $error]
            if {abs($error) > abs($worst)} {
                set worst $error
            }
        }
        puts [format "fc_supply_err_pct = %.4f" $worst]
    }
    overload {
        lassign [sweep $code] freqs gains
        set figures [trim::measure $freqs $gains $fnominal]
        foreach name {fc_err_pct ripple_db atten_db dc_db} {
            puts [format "%s = %.4f" $name [dict get $figures $name]]
        }
        set output [rejection $code 1]
        foreach name {rejection_db cm_input_mv agnd_error_mv cm_error_v1_mv cm_error_i2_mv
                      cm_error_v3_mv cm_error_i4_mv cm_error_v5_mv cm_peak_mv} {
            puts [format "%s = %.4f" $name [printed $output $name]]
        }
    }
}

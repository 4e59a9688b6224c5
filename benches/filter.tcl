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
set vdd       $env(SIGNOFF_VDD)
set prototype [trim::read_prototype [file join $root design ladder.dat]]

# Every sweep of the search and the final sweep run in one ngspice session
set text [deck_head "volgmlp AC sweeps" $macro \
    [dict merge $stimulus [dict create code 0 range $range ac_in 1]]]
session_open session "$text.end\n"

# Sweep points lie on one grid of 250 points a decade from fc/100 (the
# final sweep doubles it), so a window holds the very points of the whole
# span and gives the same cutoff. The final sweep stays dense over the
# whole span because a sweep's cost is its operating point: of 64 s of a
# search at tt, the AC points took 7.4 s. ngspice spaces floor(decades x density)
# steps evenly from start to stop, so on_grid puts every stop on the grid,
# a hair above it.
set grid_start [expr {$fnominal / 100.0}]
set grid_stop  [expr {$fnominal * 60.0}]

proc grid_point {fraction} {
    global fnominal grid_start
    set steps [expr {round(250.0 * log10($fraction * $fnominal / $grid_start))}]
    return [expr {$grid_start * pow(10.0, $steps / 250.0)}]
}

proc on_grid {low high density} {
    set steps [expr {round($density * log10($high / $low))}]
    return [expr {$low * pow(10.0, ($steps + 1e-6) / $density)}]
}

# One AC sweep at a code and range, returned as {freqs gains}
proc sweep {name code sweep_range density low high} {
    global vdd workdir
    set path [file join $workdir $name.txt]
    set commands ""
    for {set bit 0} {$bit < 6} {incr bit} {
        append commands "alter vtrim$bit dc=[expr {$vdd * (($code >> $bit) & 1)}]\n"
    }
    append commands "alter vrange dc=[expr {$vdd * $sweep_range}]\n"
    append commands "ac dec $density $low [on_grid $low $high $density]\n"
    append commands "wrdata $path vdb(outp,outn)\n"
    append commands "destroy all"
    session_run $commands
    return [trim::read_sweep $path]
}

# Whole span of a range, fc/100 to 60 fc of that range's nominal cutoff
proc whole_sweep {code sweep_range density} {
    global range grid_start grid_stop
    set scale [expr {$sweep_range == $range ? 1.0 : ($sweep_range == 0 ? 4.0 : 0.25)}]
    sweep ac_range${sweep_range}_code${code}_d$density $code $sweep_range $density \
        [expr {$grid_start * $scale}] [expr {$grid_stop * $scale}]
}

# The search sweeps the whole span at its first two codes, which gives the
# DC gain there. Other codes sweep only from fc/6 to 3 fc, against the DC
# gain interpolated between those two by code. Across the codes the DC
# gain moves by less than 0.1 dB, and 0.01 dB of reference error moves the
# cutoff by about 0.01%. A window without the cutoff falls back to the whole span.
set searched [dict create]
set dc_gain  [dict create]

proc cutoff {code} {
    global fnominal range searched dc_gain
    if {[dict size $dc_gain] == 2 && ![dict exists $dc_gain $code]} {
        lassign [lsort -integer [dict keys $dc_gain]] low high
        set share [expr {double($code - $low) / ($high - $low)}]
        set reference [expr {[dict get $dc_gain $low] + $share * ([dict get $dc_gain $high] - [dict get $dc_gain $low])}]
        lassign [sweep ac_window_code$code $code $range 250 [grid_point [expr {1.0 / 6.0}]] [grid_point 3.0]] freqs gains
        if {![catch {trim::crossing $freqs $gains [expr {$reference - 1.0}]} fc]} {
            dict set searched $code [list $freqs $gains]
            return $fc
        }
    }
    lassign [whole_sweep $code $range 250] freqs gains
    dict set searched $code [list $freqs $gains]
    if {[dict size $dc_gain] < 2} {
        dict set dc_gain $code [lindex $gains 0]
    }
    return [dict get [trim::measure $freqs $gains $fnominal] fc]
}

# Sweep of a deck of its own, for a supply other than the corner's
proc deck_sweep {code supply} {
    global range fnominal workdir macro stimulus grid_start grid_stop
    set name ac_code${code}_vdd$supply
    set params [dict merge $stimulus [dict create code $code range $range ac_in 1 vdd $supply]]
    set path [file join $workdir $name.txt]
    set text [deck_head "volgmlp AC sweep, $name" $macro $params]
    append text ".control\n"
    append text "set num_threads=1\n"
    append text "set wr_singlescale\n"
    append text "option klu\n"
    append text "option pivrel=0.01\n"
    append text "ac dec 500 $grid_start [on_grid $grid_start $grid_stop 500]\n"
    append text "wrdata $path vdb(outp,outn)\n"
    append text ".endc\n.end\n"
    run_deck $name $text
    return [trim::read_sweep $path]
}

# ----------------------------------------------------------------------------
# Ripple rejection
# ----------------------------------------------------------------------------
# The ripple tone at 2 fc is the 10th harmonic of the fc/5 signal tone,
# so the last signal period holds whole periods of both. Four signal
# periods are run, as for THD: the slowest pole (Q 7.4 near fc) has
# decayed by about 55 dB when fourier reads the last one, and a run of six
# periods reads within 0.02 dB. Transients keep the default solver, since
# KLU runs them several times slower here. With
# states set, the mean input and state common modes against AGND over the
# last signal period are printed too, and the largest state excursion.
proc rejection {code states} {
    global range fnominal macro stimulus
    set tone   [expr {$fnominal / 5.0}]
    set period [expr {1.0 / $tone}]
    set stop   [expr {4.0 * $period}]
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
# Search from the middle code and the code that the DAC's 3% step
# predicts from it, which brackets the nominal in three or four sweeps
# where a search from the ends takes six.
set found [trim::search cutoff $fnominal 0 63 32 1.03]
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
# Cutoff, ripple, attenuation and zeros of one whole sweep
proc figures {freqs gains fnominal} {
    set result [trim::measure $freqs $gains $fnominal]
    lassign [trim::notches $freqs $gains [dict get $result fc]] notch_1 notch_2
    dict set result notch_1_fc $notch_1
    dict set result notch_2_fc $notch_2
    return $result
}

# Every other point of a sweep
proc halved {values} {
    set result {}
    foreach {kept skipped} $values { lappend result $kept }
    return $result
}

switch -- $mode {
    trim {
        lassign [whole_sweep $code $range 500] freqs gains
        set final [figures $freqs $gains $fnominal]
        set detail [trim::passband $freqs $gains [dict get $final fc] $prototype]
        foreach name {fc_err_pct ripple_db atten_db notch_1_fc notch_2_fc} {
            puts [format "%s = %.4f" $name [dict get $final $name]]
        }
        puts [format "passband_dev_db = %.4f" [dict get $detail deviation_db]]
        puts [format "ripple_fc_db = %.4f" [dict get $detail ripple_fc_db]]

        # The same figures from the sweep's every other point, which is
        # the final sweep at half its density
        set coarse [figures [halved $freqs] [halved $gains] $fnominal]
        set shift_db 0.0
        foreach name {ripple_db atten_db} {
            set shift_db [expr {max($shift_db, abs([dict get $coarse $name] - [dict get $final $name]))}]
        }
        set shift_pct [expr {abs([dict get $coarse fc_err_pct] - [dict get $final fc_err_pct])}]
        foreach name {notch_1_fc notch_2_fc} {
            set shift_pct [expr {max($shift_pct, 100.0 * abs([dict get $coarse $name] / [dict get $final $name] - 1.0))}]
        }
        puts [format "density_shift_db = %.4f" $shift_db]
        puts [format "density_shift_pct = %.4f" $shift_pct]

        # Range 1 at the code that trims range 0
        if {$range == 0} {
            lassign [whole_sweep $code 1 500] freqs gains
            set other [trim::measure $freqs $gains 250.0e3]
            puts [format "fc_err_range1_pct = %.4f" [dict get $other fc_err_pct]]
            puts [format "range_ratio_pct = %.4f" \
                [expr {[dict get $other fc_err_pct] - [dict get $final fc_err_pct]}]]
        }
    }
    thd {
        # Input scaled by the AC gain at fc/5, for 0.4 Vpp differential out
        set tone [expr {$fnominal / 5.0}]
        set period [expr {1.0 / $tone}]
        lassign [dict get $searched $code] freqs gains
        set amplitude [expr {0.2 / pow(10.0, [trim::gain_at $freqs $gains $tone] / 20.0)}]
        set text [deck_head "volgmlp THD, code $code" $macro [dict merge $stimulus [dict create \
            code $code range $range tone1_amp $amplitude tone1_freq $tone]]]
        append text ".control\n"
        append text "set num_threads=1\n"
        # A step of a two-hundredth period reads THD within 0.004 dB of a
        # four-hundredth, and the ninth harmonic still gets 22 steps.
        append text "tran [expr {$period / 200.0}] [expr {4.0 * $period}] 0 [expr {$period / 200.0}]\n"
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
            lassign [deck_sweep $code $supply] freqs gains
            set error [dict get [trim::measure $freqs $gains $fnominal] fc_err_pct]
            puts [format "fc_err_pct_%sv = %.4f" [string map {. p} $supply] $error]
            if {abs($error) > abs($worst)} {
                set worst $error
            }
        }
        puts [format "fc_supply_err_pct = %.4f" $worst]
    }
    overload {
        lassign [whole_sweep $code $range 500] freqs gains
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

session_close

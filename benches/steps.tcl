#!/usr/bin/env tclsh
# ============================================================================
# steps.tcl -- settling after range, trim and input steps
# ============================================================================
#
# Usage: tclsh benches/steps.tcl range|input, or tclsh benches/steps.tcl trim CHANGE

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts trim.tcl]
source [file join $root scripts settle.tcl]
source [file join $root benches deck.tcl]

# ----------------------------------------------------------------------------
# Run environment
# ----------------------------------------------------------------------------
set mode [lindex $argv 0]
if {$mode ni {range trim input} || ($mode eq "trim") != ([llength $argv] == 2)} {
    fail "usage: tclsh benches/steps.tcl range|input, or tclsh benches/steps.tcl trim CHANGE"
}
require_env {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_RANGE}
set range [expr {int(round($env(SIGNOFF_RANGE)))}]
if {$range ni {0 1}} { fail "range $env(SIGNOFF_RANGE) is neither 0 nor 1" }
set workdir $env(SIGNOFF_DIR)

set macro {netlist/ladder.param netlist/volgmlp_core.spice
           netlist/volgmlp.spice benches/fixture.spice}

# The code that the trim bench finds at tt. Settling is read on the
# differential output against 2 mV, half a percent of the 0.4 Vpp full scale.
set code      29
set tolerance 2e-3
set full_scale 0.4

proc nominal {range} {
    expr {$range == 0 ? 1.0e6 : 250.0e3}
}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

# Differential gain at one frequency
proc gain {name params frequency} {
    global macro
    set text [deck_head "volgmlp gain, $name" $macro [dict merge $params [dict create ac_in 1]]]
    append text ".control\n"
    append text "set num_threads=1\n"
    append text "ac lin 1 $frequency $frequency\n"
    append text "let gain = mag(v(outp,outn))\n"
    append text "print gain\n"
    append text ".endc\n.end\n"
    return [printed [run_deck $name $text] gain]
}

# Differential output on a uniform grid of the time step
proc transient {name params stop step} {
    global macro workdir
    set data [file join $workdir $name.txt]
    set text [deck_head "volgmlp steps, $name" $macro $params]
    append text ".control\n"
    append text "set num_threads=1\n"
    append text "save v(outp) v(outn)\n"
    append text "tran $step $stop 0 $step\n"
    append text "let out = v(outp) - v(outn)\n"
    append text "linearize out\n"
    append text "wrdata $data out\n"
    append text ".endc\n.end\n"
    file delete $data
    run_deck $name $text
    return [settle::read_wave $data]
}

# Settling of a run against a reference after the event in us, and with
# peak set the largest difference after the event in mV
proc report {label wave reference event {peak 1}} {
    global tolerance
    set result [settle::measure [settle::difference $wave $reference] $event $tolerance]
    puts [format "settle_%s_us = %.4f" $label [expr {[dict get $result settle] * 1e6}]]
    if {$peak} {
        puts [format "peak_%s_mv = %.4f" $label [expr {[dict get $result peak] * 1e3}]]
    }
}

# The part of a wave from one time up to, not including, another
proc segment {wave from to} {
    lassign $wave times values
    set kept_times  {}
    set kept_values {}
    foreach t $times v $values {
        if {$t >= $from && $t < $to} {
            lappend kept_times  $t
            lappend kept_values $v
        }
    }
    return [list $kept_times $kept_values]
}

# ----------------------------------------------------------------------------
# Range flip under a 50 kHz signal
# ----------------------------------------------------------------------------
# 50 kHz is fc/5 of the 250 kHz range and lies in both passbands. The flip
# goes from this run's range to the other one; the reference holds the
# other range from the start. The event waits 25 periods of the new cutoff,
# so that the reference's own start from rest has died away by then.
proc range_flip {} {
    global range code full_scale
    set final  [expr {1 - $range}]
    set fc     [nominal $final]
    set tone   50.0e3
    set event  [expr {25.0 / $fc}]
    set stop   [expr {$event + 40.0 / $fc}]
    set step   [expr {min(1.0 / (1000.0 * $tone), 1.0 / (200.0 * $fc))}]

    set held [dict create code $code range $final]
    set amplitude [expr {0.5 * $full_scale / [gain gain_range$final $held $tone]}]
    dict set held tone1_amp  $amplitude
    dict set held tone1_freq $tone
    set flip [dict merge $held [dict create range $range range_change [expr {$final - $range}] \
        pin_time $event]]

    set reference [transient held_range$final $held $stop $step]
    set wave      [transient flip_range${range}_to$final $flip $stop $step]
    puts [format "tone_khz = %.4f" [expr {$tone / 1e3}]]
    report flip $wave $reference $event
}

# ----------------------------------------------------------------------------
# Trim step under an fc/5 signal
# ----------------------------------------------------------------------------
# The code moves from 29 by the change and back; each direction is compared
# with a run held at its final code.
proc trim_step {change} {
    global range code full_scale
    if {![string is integer -strict $change] || $change <= 0 || $code + $change > 63} {
        fail "trim change '$change' is not a code step from $code within 63"
    }
    set fc    [nominal $range]
    set tone  [expr {$fc / 5.0}]
    set event [expr {25.0 / $fc}]
    set stop  [expr {$event + 40.0 / $fc}]
    set step  [expr {1.0 / (1000.0 * $tone)}]
    set high  [expr {$code + $change}]

    set base [dict create code $code range $range]
    set amplitude [expr {0.5 * $full_scale / [gain gain_code$code $base $tone]}]
    dict set base tone1_amp  $amplitude
    dict set base tone1_freq $tone
    set held_low  $base
    set held_high [dict merge $base [dict create code $high]]
    set up        [dict merge $base [dict create code_change $change pin_time $event]]
    set down      [dict merge $base [dict create code $high code_change [expr {-$change}] \
        pin_time $event]]

    set low_wave  [transient held_code$code $held_low $stop $step]
    set high_wave [transient held_code$high $held_high $stop $step]
    report up   [transient step_code${code}_to$high $up $stop $step] $high_wave $event
    report down [transient step_code${high}_to$code $down $stop $step] $low_wave $event
}

# ----------------------------------------------------------------------------
# Input step of twice full scale and its release
# ----------------------------------------------------------------------------
# The step is 0.8 V differential at the input, scaled by the DC gain. Each
# edge is compared with the operating point that the input level gives.
proc input_step {} {
    global range code full_scale macro
    set fc      [nominal $range]
    set start   [expr {1.0 / $fc}]
    set release [expr {$start + 40.0 / $fc}]
    set stop    [expr {$release + 40.0 / $fc}]
    set step    [expr {1.0 / (200.0 * $fc)}]

    set base [dict create code $code range $range]
    set level [expr {2.0 * $full_scale / [gain gain_dc $base [expr {$fc / 100.0}]]}]

    # Operating points at rest and at the step level
    set text [deck_head "volgmlp steps, operating points" $macro $base]
    append text ".control\n"
    append text "set num_threads=1\n"
    append text "op\n"
    append text "let out_rest = v(outp) - v(outn)\n"
    append text "print out_rest\n"
    append text "alterparam step_dc=$level\n"
    append text "reset\n"
    append text "op\n"
    append text "let out_level = v(outp) - v(outn)\n"
    append text "print out_level\n"
    append text ".endc\n.end\n"
    set output [run_deck input_levels $text]
    set rest   [printed $output out_rest]
    set high   [printed $output out_level]

    set params [dict merge $base [dict create step_amp $level step_time $start release_time $release]]
    set wave [transient input_step $params $stop $step]
    puts [format "step_in_v = %.4f" $level]
    puts [format "step_out_v = %.4f" [expr {$high - $rest}]]
    report step    [segment $wave 0.0 $release] $high $start 0
    report release $wave $rest $release 0
}

report_core
switch -- $mode {
    range { range_flip }
    trim  { trim_step [lindex $argv 1] }
    input { input_step }
}

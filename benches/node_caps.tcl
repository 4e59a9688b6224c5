#!/usr/bin/env tclsh
# ============================================================================
# node_caps.tcl -- capacitance of each state node in both ranges
# ============================================================================
#
# Usage: tclsh benches/node_caps.tcl
#
# Every state node is held at AGND by a source, and each pair in turn is
# driven differentially at the range's nominal cutoff. The imaginary part
# of the current that a pair draws, over omega, is its total capacitance
# per side; the current that a held pair draws gives the bridge between
# them. The code is 29 unless SIGNOFF_CODE gives another.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches deck.tcl]

require_env {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR}
set code 29
if {[info exists env(SIGNOFF_CODE)]} {
    set code [expr {int(round($env(SIGNOFF_CODE)))}]
}
set states {v1 i2 v3 i4 v5}
set bridges {c2 {v1 v3} c4 {v3 v5}}

# ----------------------------------------------------------------------------
# Deck of one range
# ----------------------------------------------------------------------------
proc deck {range} {
    global code states
    set frequency [expr {$range == 0 ? 1.0e6 : 250.0e3}]
    set text [deck_head "volgmlp node capacitance, range $range" {netlist/ladder.param} \
        [dict create code $code range $range]]
    append text ".func bit(value, weight) {floor(value/weight) - 2*floor(value/(2*weight))}\n"

    # Macro without its state loops, from the top level's own blocks
    append text "vsupply     vdd     0       {vdd}\n"
    append text "ibias_src   vdd     ibias   10u\n"
    append text "vrange      range   0       {range*vdd}\n"
    foreach bit {5 4 3 2 1 0} {
        append text "vtrim$bit      trim$bit   0       {vdd*bit(code, [expr {1 << $bit}])}\n"
    }
    append text "xbias       ibias nb pb vdd 0                          bias\n"
    append text "xagnd       agnd nb vdd 0                              agnd_buffer\n"
    append text "xrange      range range_h range_l vdd 0                range_driver\n"
    append text "xdac        trim5 trim4 trim3 trim2 trim1 trim0 agnd vsp vsn nb pb vdd 0  dac\n"
    append text "xvgp        vsp agnd vgp nb pb vdd 0                   vgp_buffer\n"
    append text "xvgn        vsn agnd vgn nb pb vdd 0                   vgn_buffer\n"
    append text "cagnd       agnd    0       10p\n"
    append text "vinp        inp     0       {vdd/2}\n"
    append text "vinn        inn     0       {vdd/2}\n"
    append text "xcore       inp inn v1p v1n i2p i2n v3p v3n i4p i4n v5p v5n\n"
    append text "+           v1p v1n i2p i2n v3p v3n i4p i4n v5p v5n\n"
    append text "+           vgp vgn agnd range_h range_l vdd 0         volgmlp_core\n"
    append text "xoutp       v5p outp nb vdd 0                          out_buffer\n"
    append text "xoutn       v5n outn nb vdd 0                          out_buffer\n"
    append text "rload_p     outp    loadp   500\n"
    append text "cload_p     loadp   0       5p\n"
    append text "rload_n     outn    loadn   500\n"
    append text "cload_n     loadn   0       5p\n"

    # State nodes held at AGND, each with its drive
    foreach state $states {
        foreach side {p n} {
            append text ".param drive_$state$side = 0\n"
            append text "ehold_$state$side  hold_$state$side 0 agnd 0 1\n"
            append text "vhold_$state$side  $state$side hold_$state$side dc 0 ac {drive_$state$side}\n"
        }
    }

    append text ".control\n"
    append text "set num_threads=1\n"
    foreach driven $states {
        append text "alterparam drive_${driven}p = 0.5\n"
        append text "alterparam drive_${driven}n = -0.5\n"
        append text "reset\n"
        append text "ac lin 1 $frequency $frequency\n"
        foreach state $states {
            append text "let c_${state}_$driven = imag(i(vhold_${state}n) - i(vhold_${state}p))/(2*3.141592653589793*$frequency)*1e12\n"
            append text "print c_${state}_$driven\n"
        }
        append text "alterparam drive_${driven}p = 0\n"
        append text "alterparam drive_${driven}n = 0\n"
    }
    append text ".endc\n.end\n"
    return [run_deck node_caps_range$range $text]
}

# ----------------------------------------------------------------------------
# Figures in pF per side
# ----------------------------------------------------------------------------
report_core
foreach range {0 1} {
    set output [deck $range]
    foreach state $states {
        puts [format "c_%s_range%d_pf = %.4f" $state $range [printed $output c_${state}_$state]]
    }
    foreach {name ends} $bridges {
        lassign $ends first second
        puts [format "c_%s_range%d_pf = %.4f" $name $range [expr {-[printed $output c_${first}_$second]}]]
    }
}

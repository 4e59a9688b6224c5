#!/usr/bin/env tclsh
# ============================================================================
# model.tcl -- model from block runs, its bench and comparison
# ============================================================================

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts trim.tcl]
source [file join $root scripts model.tcl]
source [file join $root scripts wiring.tcl]
source [file join $root benches deck.tcl]

# A row without a range (the bench's failures) runs the block runs and the
# model's bench, which covers both ranges, but no transistor comparison.
require_env {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR}
set range ""
if {[info exists env(SIGNOFF_RANGE)] && $env(SIGNOFF_RANGE) ne ""} {
    set range [expr {int(round($env(SIGNOFF_RANGE)))}]
    if {$range ni {0 1}} { fail "range $env(SIGNOFF_RANGE) is neither 0 nor 1" }
}
set fnominal [dict create 0 1.0e6 1 250.0e3]
set workdir  $env(SIGNOFF_DIR)
set states   {V1 I2 V3 I4 V5}
set delta    5e-3

report_core

# Reads the numbers that a deck echoed on lines starting with a tag
proc echoed_file {path tag count} {
    if {![file readable $path]} { fail "the run wrote no $path" }
    set handle [open $path r]
    set output [read $handle]
    close $handle
    return [echoed $output $tag $count]
}

proc echoed {output tag count} {
    set rows {}
    foreach line [split $output \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[lindex $fields 0] ne $tag} { continue }
        if {[llength $fields] != $count + 1} { fail "'$line' does not hold $count numbers" }
        foreach value [lrange $fields 1 end] {
            if {![trim::finite $value]} { fail "'$line' holds '$value', not a number" }
        }
        lappend rows [lrange $fields 1 end]
    }
    return $rows
}

# ----------------------------------------------------------------------------
# VG lines against code: DAC taps, then each VG buffer against its input
# ----------------------------------------------------------------------------
# The switch trees carry no DC current, so each line's input is the tap
# that the code selects. The taps come from one operating point, and each
# buffer from one DC sweep of its input about AGND.
set text [deck_head "model block run, DAC taps and VG buffers" {netlist/ladder.param} {}]
append text {
* As in the vg_check bench, the default reltol leaves the nMOS tree off its tap.
.option reltol=1e-5
.csparam supply = {vdd}
vdd_src  vdd      0        {vdd}
vagnd    agnd     0        {vdd/2}
ibias    vdd      ibias    10u
xbias    ibias    nb       pb     vdd   0     bias
xdac     0 0 0 0 0 0 agnd vsp vsn nb pb vdd 0 dac
vctl     ctl      0        0.2
esp      in_p     0        vol='v(agnd) + v(ctl)'
esn      in_n     0        vol='v(agnd) - v(ctl)'
xvgp     in_p agnd vgp nb pb vdd 0 vgp_buffer
xvgn     in_n agnd vgn nb pb vdd 0 vgn_buffer
cline_p  vgp      0        3p
cline_n  vgn      0        3p
.control
set num_threads=1
set wr_singlescale
op
}
set taps_path [file join $workdir model_taps.txt]
for {set code 0} {$code < 64} {incr code} {
    append text "let tap_p = v(xdac.ptap$code) - v(agnd)\n"
    append text "let tap_n = v(agnd) - v(xdac.ntap$code)\n"
    append text "echo tap $code \$&tap_p \$&tap_n >> $taps_path\n"
}
set buffers_path [file join $workdir model_buffers.txt]
append text {dc vctl 0.05 0.95 2m
let line_p = v(vgp) - v(agnd)
let line_n = v(agnd) - v(vgn)
}
append text "wrdata $buffers_path line_p line_n\n.endc\n.end\n"
file delete -force $taps_path
run_deck model_lines $text
if {[catch {
    set taps [echoed_file $taps_path tap 3]
    set buffers [model::read_columns $buffers_path 3]
} message]} {
    fail $message
}
if {[llength $taps] != 64} { fail "the DAC run gave [llength $taps] taps, not 64" }
set line_p {}
set line_n {}
foreach row $taps {
    lassign $row code tap_p tap_n
    if {[catch {
        lappend line_p [model::interpolate $buffers 1 $tap_p]
        lappend line_n [model::interpolate $buffers 2 $tap_n]
    } message]} {
        fail "VG buffer at the tap of code $code: $message"
    }
}

# ----------------------------------------------------------------------------
# Element against overdrive, each composite alone
# ----------------------------------------------------------------------------
# The upper composite conducts from VGP and the lower one from VGN; with
# the other line at AGND that composite is off, so each sweep holds one.
set text [deck_head "model block run, element against VG" {netlist/ladder.param} {}]
append text "
.param delta = $delta
.csparam delta = $delta
.csparam supply = {vdd}
"
append text {
vdd_src  vdd      0        {vdd}
vagnd    agnd     0        {vdd/2}
vctl     ctl      0        0.5
eup      vgp_up   0        vol='v(agnd) + v(ctl)'
elow     vgn_low  0        vol='v(agnd) - v(ctl)'
vin_hi   in_hi    0        {vdd/2 + delta}
vin_lo   in_lo    0        {vdd/2 - delta}
vu1      u1       0        {vdd/2}
vu2      u2       0        {vdd/2}
vu3      u3       0        {vdd/2 + delta}
vu4      u4       0        {vdd/2 - delta}
xu1      in_hi    u1       vgp_up agnd    vdd 0 gm_cell
xu2      in_lo    u2       vgp_up agnd    vdd 0 gm_cell
xu3      agnd     u3       vgp_up agnd    vdd 0 gm_cell
xu4      agnd     u4       vgp_up agnd    vdd 0 gm_cell
vl1      l1       0        {vdd/2}
vl2      l2       0        {vdd/2}
vl3      l3       0        {vdd/2 + delta}
vl4      l4       0        {vdd/2 - delta}
xl1      in_hi    l1       agnd   vgn_low vdd 0 gm_cell
xl2      in_lo    l2       agnd   vgn_low vdd 0 gm_cell
xl3      agnd     l3       agnd   vgn_low vdd 0 gm_cell
xl4      agnd     l4       agnd   vgn_low vdd 0 gm_cell
.control
set num_threads=1
set wr_singlescale
let top = supply/2
dc vctl 0.5 $&top 2m
let gm_up  = (i(vu2) - i(vu1))/(2*delta)
let go_up  = (i(vu4) - i(vu3))/(2*delta)
let gm_low = (i(vl2) - i(vl1))/(2*delta)
let go_low = (i(vl4) - i(vl3))/(2*delta)
}
set element_path [file join $workdir model_element_dc.txt]
append text "wrdata $element_path gm_up go_up gm_low go_low\n.endc\n.end\n"
run_deck model_element_dc $text
if {[catch {model::read_columns $element_path 5} sweep]} { fail $sweep }
if {[llength $sweep] < 100} { fail "the element sweep gave [llength $sweep] points" }

# gm and output conductance of one element at each code
set gm_code {}
set go_code {}
foreach vgp $line_p vgn $line_n {
    if {[catch {
        lappend gm_code [expr {[model::interpolate $sweep 1 $vgp] + [model::interpolate $sweep 3 $vgn]}]
        lappend go_code [expr {[model::interpolate $sweep 2 $vgp] + [model::interpolate $sweep 4 $vgn]}]
    } message]} {
        fail "element at the VG lines: $message"
    }
}

# Loads are taken at the code whose gm lies nearest g0
source [file join $root scripts spice.tcl]
set handle [open [file join $root netlist ladder.param] r]
set param_text [read $handle]
close $handle
if {![regexp {\mg0=(\S+)} $param_text -> g0_text]} { fail "netlist/ladder.param gives no g0" }
set g0 [spice::number $g0_text]
set load_code 0
for {set code 1} {$code < 64} {incr code} {
    if {abs([lindex $gm_code $code] - $g0) < abs([lindex $gm_code $load_code] - $g0)} {
        set load_code $code
    }
}

# ----------------------------------------------------------------------------
# Banks, bridges, output buffer, element and CMFB loads
# ----------------------------------------------------------------------------
set text [deck_head "model block run, capacitances and loads" {netlist/ladder.param} {}]
append text "
.param delta  = $delta
.csparam delta = $delta
.param vgp_ref = [lindex $line_p $load_code]
.param vgn_ref = [lindex $line_n $load_code]
"
append text {
vdd_src  vdd      0        {vdd}
vagnd    agnd     0        {vdd/2}
vrh0     rh0      0        0
vrl0     rl0      0        {vdd}
vrh1     rh1      0        {vdd}
vrl1     rl1      0        0
}
foreach r {0 1} {
    foreach bank {c1 cl2 c3 cl4 c5} {
        append text "vb_${bank}_$r b_${bank}_$r 0 dc {vdd/2} ac 1\n"
        append text "xb_${bank}_$r b_${bank}_$r rh$r 0 cap_bank fixed=${bank}_fixed switched=${bank}_switched units=${bank}_units\n"
    }
    foreach bridge {c2 c4} {
        foreach end {a b} {
            set far [expr {$end eq "a" ? "b" : "a"}]
            set name ${bridge}_${end}_$r
            append text "vd_$name d_$name 0 dc {vdd/2} ac 1\n"
            append text "vh_$name h_$name 0 {vdd/2}\n"
            if {$end eq "a"} {
                append text "x_$name d_$name h_$name rh$r rl$r agnd vdd 0 cap_bridge fixed=${bridge}_fixed switched=${bridge}_switched units=${bridge}_units\n"
            } else {
                append text "x_$name h_$name d_$name rh$r rl$r agnd vdd 0 cap_bridge fixed=${bridge}_fixed switched=${bridge}_switched units=${bridge}_units\n"
            }
        }
    }
}
append text {
* Element and CMFB at the VG lines of the load code
vgp_src  vgp      0        {vdd/2 + vgp_ref}
vgn_src  vgn      0        {vdd/2 - vgn_ref}
vei      ei       0        dc {vdd/2} ac 1
veh      eh       0        {vdd/2}
xe_in    ei       eh       vgp vgn vdd 0 gm_cell
veo      eo       0        dc {vdd/2} ac 1
xe_out   agnd     eo       vgp vgn vdd 0 gm_cell
vcp      cp       0        dc {vdd/2} ac 0.5
vcn      cn       0        dc {vdd/2} ac 0.5 180
xcm      cp cn cp cn vgp vgn vdd 0 cmfb

* Output buffers with their pin loads
ibias    vdd      ibias    10u
xbias    ibias    nb       pb     vdd   0     bias
vob_hi   obi_hi   0        {vdd/2 + delta}
vob_lo   obi_lo   0        {vdd/2 - delta}
vob_ac   obi_ac   0        dc {vdd/2} ac 1
xob_hi   obi_hi   obo_hi   nb vdd 0 out_buffer
xob_lo   obi_lo   obo_lo   nb vdd 0 out_buffer
xob_ac   obi_ac   obo_ac   nb vdd 0 out_buffer
rob_hi   obo_hi   obl_hi   500
cob_hi   obl_hi   0        5p
rob_lo   obo_lo   obl_lo   500
cob_lo   obl_lo   0        5p
rob_ac   obo_ac   obl_ac   500
cob_ac   obl_ac   0        5p

.control
set num_threads=1
op
let buffer_gain   = (v(obo_hi) - v(obo_lo))/(2*delta)
let buffer_offset = (v(obo_hi) + v(obo_lo))/2 - v(agnd)
echo buffer $&buffer_gain $&buffer_offset
}
foreach r {0 1} frequency {1e6 250e3} {
    append text "ac lin 1 $frequency $frequency\n"
    append text "let w = 2*pi*$frequency\n"
    foreach bank {c1 cl2 c3 cl4 c5} {
        append text "let c_bank = imag(-i(vb_${bank}_$r))/w\n"
        append text "echo bank_$bank $r \$&c_bank\n"
    }
    foreach bridge {c2 c4} {
        append text "let c_ab    = abs(imag(i(vh_${bridge}_a_$r)))/w\n"
        append text "let shunt_a = imag(-i(vd_${bridge}_a_$r))/w - c_ab\n"
        append text "let shunt_b = imag(-i(vd_${bridge}_b_$r))/w - abs(imag(i(vh_${bridge}_b_$r)))/w\n"
        append text "echo bridge_$bridge $r \$&c_ab \$&shunt_a \$&shunt_b\n"
    }
    append text "let cin  = imag(-i(vei))/w\n"
    append text "let cout = imag(-i(veo))/w\n"
    append text "let gm_ac = abs(i(veh))\n"
    append text "let phase = cph(-i(veh))\n"
    append text "let cm_g = real(-i(vcp))/0.5\n"
    append text "let cm_c = imag(-i(vcp))/(0.5*w)\n"
    append text "let buffer_cin = imag(-i(vob_ac))/w\n"
    append text "echo loads $r \$&cin \$&cout \$&gm_ac \$&phase \$&cm_g \$&cm_c \$&buffer_cin\n"
}
append text ".endc\n.end\n"

# Records go to a file of their own, since ngspice's notes on stderr can
# split a line of its stdout.
set records [file join $workdir model_loads.txt]
file delete -force $records
regsub -all -line {^(echo .*)$} $text "\\1 >> $records" text
run_deck model_loads $text
if {![file readable $records]} { fail "the load run wrote no records" }
set handle [open $records r]
set output [read $handle]
close $handle

set buffer [lindex [echoed $output buffer 2] 0]
if {[llength $buffer] != 2} { fail "the load run gave no buffer figures" }
lassign $buffer buffer_gain buffer_offset
foreach r {0 1} {
    dict set blocks $r bank {}
    dict set blocks $r bridge {}
}
foreach bank {c1 cl2 c3 cl4 c5} state $states {
    set rows [echoed $output bank_$bank 2]
    if {[llength $rows] != 2} { fail "the load run gave [llength $rows] ranges of bank $bank" }
    foreach row $rows {
        lassign $row r value
        dict set blocks [expr {int($r)}] bank $state $value
    }
}
foreach bridge {c2 c4} name {C2 C4} {
    set rows [echoed $output bridge_$bridge 4]
    if {[llength $rows] != 2} { fail "the load run gave [llength $rows] ranges of bridge $bridge" }
    foreach row $rows {
        lassign $row r c shunt_a shunt_b
        dict set blocks [expr {int($r)}] bridge $name [dict create c $c shunt_a $shunt_a shunt_b $shunt_b]
    }
}
set rows [echoed $output loads 8]
if {[llength $rows] != 2} { fail "the load run gave [llength $rows] sets of element loads" }
foreach row $rows frequency {1e6 250e3} {
    lassign $row r cin cout gm_ac phase cm_g cm_c buffer_cin
    # The phase is read against an ideal inverting element, so it is small.
    if {abs($phase) > 0.5} { fail [format "element phase at %g Hz is %.3f rad, not near nil" $frequency $phase] }
    dict set blocks [expr {int($r)}] loads [dict create \
        tau        [expr {-$phase / (2.0 * $model::pi * $frequency)}] \
        cin        $cin \
        cout       $cout \
        cmfb_g     $cm_g \
        cmfb_c     $cm_c \
        buffer_cin $buffer_cin]
}

# ----------------------------------------------------------------------------
# Wiring of the state nodes
# ----------------------------------------------------------------------------
# Each node counts its ground wiring and twice its coupling to the opposite
# side, which sees the opposite signal. Without an extraction the estimated
# wire loads of ladder.param stand.
set wiring [dict create]
if {[extracted_core] ne ""} {
    set handle [open $env(SIGNOFF_NETLIST) r]
    set core {}
    set inside 0
    while {[gets $handle line] >= 0} {
        if {[regexp -nocase {^\.subckt\s+volgmlp_core\s} $line]} { set inside 1 }
        if {$inside} { lappend core $line }
        if {$inside && [regexp -nocase {^\.ends} $line]} { break }
    }
    close $handle
    set core_path [file join $workdir model_core.spice]
    set handle [open $core_path w]
    puts $handle [join $core \n]
    close $handle
    if {[catch {wiring::nodes [wiring::read_netlist $core_path]} nodes]} { fail $nodes }
    foreach state $states {
        set sum 0.0
        foreach side {p n} {
            set sum [expr {$sum + [dict get $nodes $state $side total] + [dict get $nodes $state $side opposite]}]
        }
        dict set wiring $state [expr {0.5 * $sum * 1e-15}]
    }
} else {
    foreach state $states {
        set key c_wire_[string tolower $state]
        if {![regexp "\\m$key=(\\S+)" $param_text -> value]} { fail "netlist/ladder.param gives no $key" }
        dict set wiring $state [spice::number $value]
    }
}

# ----------------------------------------------------------------------------
# Sections at each code, and the model's parameter file
# ----------------------------------------------------------------------------
set ranges [dict create]
foreach r {0 1} {
    set best {}
    for {set code 0} {$code < 64} {incr code} {
        set figures [dict merge [dict get $blocks $r loads] [dict create \
            g           [lindex $gm_code $code] \
            go          [lindex $go_code $code] \
            buffer_gain $buffer_gain \
            bank        [dict get $blocks $r bank] \
            bridge      [dict get $blocks $r bridge] \
            wiring      $wiring]]
        if {[catch {
            set sections [model::sections $figures [dict get $fnominal $r]]
            set fc [model::cutoff $sections]
        } message]} {
            fail "range $r code $code: $message"
        }
        set error [expr {abs($fc / [dict get $fnominal $r] - 1.0)}]
        if {$best eq "" || $error < [lindex $best 0]} {
            set best [list $error $code $sections $fc]
        }
    }
    lassign $best error code sections fc
    dict set sections g_ref  [lindex $gm_code $code]

    # The differential offset is not modelled. It comes from mismatch, so
    # its mean is nil and only the offset run's sigma describes it.
    dict set sections offset 0.0
    dict set ranges $r $sections
    puts [format "model_reference_code_%d = %d" $r $code]
    puts [format "model_reference_fc_%d_hz = %.1f" $r $fc]
}
set parameters [file join $workdir volgmlp.dat]
if {[catch {model::write_parameters $parameters $gm_code $ranges $buffer_offset} message]} {
    fail $message
}
puts [format "model_load_code = %d" $load_code]
puts [format "model_gm_code0_us = %.3f" [expr {[lindex $gm_code 0] * 1e6}]]
puts [format "model_gm_code63_us = %.3f" [expr {[lindex $gm_code 63] * 1e6}]]
puts [format "model_gm_ro_load_code = %.1f" [expr {[lindex $gm_code $load_code] / [lindex $go_code $load_code]}]]
puts [format "model_buffer_gain = %.5f" $buffer_gain]

# ----------------------------------------------------------------------------
# Verilator bench of the model
# ----------------------------------------------------------------------------
set build [file join $workdir verilator]
file delete -force $build
if {[catch {exec verilator --binary --timing -Wall --no-sched-zero-delay \
        -GPARAMETERS=\"$parameters\" --top-module volgmlp_bench -Mdir $build -o bench \
        [file join $root model volgmlp.sv] [file join $root model volgmlp_bench.sv] \
        > [file join $workdir verilator.log] 2>@1} message]} {
    fail "verilator failed ($message); see [file join $workdir verilator.log]"
}
set bench_log [file join $workdir model_bench.log]
if {[catch {exec [file join $build bench] > $bench_log 2>@1} message]} {
    fail "the model bench failed ($message); see $bench_log"
}
set handle [open $bench_log r]
set bench_output [read $handle]
close $handle
if {![regexp -line {^bench_failures = (\d+)$} $bench_output -> failures]} {
    fail "the model bench printed no bench_failures; see $bench_log"
}
set model_fc [dict create]
foreach line [split $bench_output \n] {
    if {[regexp {^cutoff (\d) (\d+) (\S+)$} $line -> r code value]} {
        if {![trim::finite $value]} { fail "model bench line '$line' holds no number" }
        dict set model_fc $r $code $value
    }
}
foreach line [split $bench_output \n] {
    if {[string match "check failed:*" $line]} { puts "note: model bench $line" }
}
foreach r {0 1} {
    if {![dict exists $model_fc $r] || [dict size [dict get $model_fc $r]] != 64} {
        fail "the model bench did not report 64 cutoffs in range $r; see $bench_log"
    }
}
if {$range eq ""} {
    puts "note: no range is given, so the transistors are not swept; the runs with a range print fc_match_pct"
    puts "bench_failures = $failures"
    exit 0
}

# The code whose model cutoff lies nearest the nominal cutoff
set compare_code 0
dict for {code value} [dict get $model_fc $range] {
    set nominal [dict get $fnominal $range]
    if {abs($value - $nominal) < abs([dict get $model_fc $range $compare_code] - $nominal)} {
        set compare_code $code
    }
}
set fc_model [dict get $model_fc $range $compare_code]

# ----------------------------------------------------------------------------
# Transistor circuit at the same code
# ----------------------------------------------------------------------------
set nominal [dict get $fnominal $range]
set path [file join $workdir ac_code$compare_code.txt]
set text [deck_head "volgmlp AC sweep, code $compare_code" \
    {netlist/ladder.param netlist/volgmlp_core.spice netlist/volgmlp.spice benches/fixture.spice} \
    [dict create code $compare_code range $range ac_in 1]]
append text ".control\nset num_threads=1\nset wr_singlescale\n"
append text "ac dec 250 [expr {$nominal / 100.0}] [expr {$nominal * 60.0}]\n"
append text "wrdata $path vdb(outp,outn)\n.endc\n.end\n"
run_deck ac_code$compare_code $text
if {[catch {
    lassign [trim::read_sweep $path] freqs gains
    set fc_transistor [dict get [trim::measure $freqs $gains $nominal] fc]
} message]} {
    fail "transistor sweep: $message"
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
puts "model_code = $compare_code"
puts [format "fc_model_hz = %.1f" $fc_model]
puts [format "fc_transistor_hz = %.1f" $fc_transistor]
puts [format "fc_match_pct = %.4f" [expr {100.0 * abs($fc_model / $fc_transistor - 1.0)}]]
puts "bench_failures = $failures"

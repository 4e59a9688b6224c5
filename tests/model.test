# ============================================================================
# model.test -- ladder sections and the SystemVerilog model's bench
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file normalize [file join $here ..]]
source [file join $root scripts model.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# ============================================================================
# Ideal ladder
# ============================================================================

# The normalised prototype with g = 1 and omega = 1 gives the elliptic
# poles and zeros of the fifth-order filter with 1 dB ripple and 55 dB
# attenuation (scipy.signal.ellip(5, 1, 55), analog), to fitting error.
set two_pi [expr {2.0 * $model::pi}]
proc ideal {{g 1.0} {scale 1.0}} {
    dict create g $g go 0.0 tau 0.0 cin 0.0 cout 0.0 cmfb_g 0.0 cmfb_c 0.0 \
        buffer_cin 0.0 buffer_gain 1.0 \
        bank [dict create V1 [expr {1.7378 * $scale}] I2 [expr {0.8069 * $scale}] \
                          V3 [expr {2.5144 * $scale}] I4 [expr {0.9825 * $scale}] \
                          V5 [expr {1.9846 * $scale}]] \
        wiring {V1 0.0 I2 0.0 V3 0.0 I4 0.0 V5 0.0} \
        bridge [dict create C2 [dict create c [expr {0.4911 * $scale}] shunt_a 0.0 shunt_b 0.0] \
                            C4 [dict create c [expr {0.1786 * $scale}] shunt_a 0.0 shunt_b 0.0]]
}

test sections-prototype {the ideal ladder gives the elliptic prototype} -body {
    set s [model::sections [ideal] [expr {1.0 / $two_pi}]]
    lassign [dict get $s biquad_1] f1 q1 z1 d1
    lassign [dict get $s biquad_2] f2 q2 z2 d2
    list [near [expr {$f1 * $two_pi}] 0.71593 1e-3] [near $q1 1.5612 1e-3] \
         [near [expr {$z1 * $two_pi}] 2.38743 1e-3] \
         [near [expr {$f2 * $two_pi}] 0.99734 1e-3] [near $q2 7.3785 1e-3] \
         [near [expr {$z2 * $two_pi}] 1.58861 1e-3] \
         [near [expr {[dict get $s f_real] * $two_pi}] 0.33529 1e-3] \
         [near [dict get $s gain] 1.0 1e-9] [expr {abs($d1) < 1e-9 && abs($d2) < 1e-9}]
} -result {1 1 1 1 1 1 1 1 1}

test sections-scale {twice the gm doubles every frequency and keeps every Q} -body {
    set one [model::sections [ideal 1.0] 1.0]
    set two [model::sections [ideal 2.0] 1.0]
    list [near [lindex [dict get $two biquad_2] 0] [expr {2.0 * [lindex [dict get $one biquad_2] 0]}] 1e-9] \
         [near [lindex [dict get $two biquad_1] 2] [expr {2.0 * [lindex [dict get $one biquad_1] 2]}] 1e-9] \
         [near [dict get $two f_real] [expr {2.0 * [dict get $one f_real]}] 1e-9] \
         [near [lindex [dict get $two biquad_2] 1] [lindex [dict get $one biquad_2] 1] 1e-9]
} -result {1 1 1 1}

test sections-capacitance {twice the capacitance halves the cutoff} -body {
    set one [model::cutoff [model::sections [ideal 1.0 1.0] 1.0]]
    set two [model::cutoff [model::sections [ideal 1.0 2.0] 1.0]]
    near $two [expr {$one / 2.0}] 1e-6
} -result 1

test sections-loss {output conductance lowers the high Q and the DC gain} -body {
    set lossy [ideal]
    dict set lossy go [expr {1.0 / 300.0}]
    set s [model::sections $lossy 1.0]
    list [expr {[lindex [dict get $s biquad_2] 1] < 7.3}] [expr {[dict get $s gain] < 0.995}] \
         [expr {[dict get $s gain] > 0.9}]
} -result {1 1 1}

test sections-delay {element delay raises the high Q} -body {
    set late [ideal]
    dict set late tau 0.003
    expr {[lindex [dict get [model::sections $late 1.0] biquad_2] 1] > 7.38}
} -result 1

test cutoff-prototype {the prototype's cutoff is its passband edge} -body {
    near [expr {[model::cutoff [model::sections [ideal] [expr {1.0 / $two_pi}]]] * $two_pi}] 1.0 1e-3
} -result 1

test sections-missing {a missing figure fails} -body {
    set broken [ideal]
    dict unset broken go
    model::sections $broken 1.0
} -returnCodes error -result {model::equations: no go}

test sections-nan {a figure that is no number fails} -body {
    set broken [ideal]
    dict set broken cin NaN
    model::sections $broken 1.0
} -returnCodes error -match glob -result {*cin is 'NaN', not a number}

test sections-unstable {a ladder with negative loss fails} -body {
    set broken [ideal]
    dict set broken go -0.5
    model::sections $broken 1.0
} -returnCodes error -match glob -result {*right half plane}

# ============================================================================
# Roots and tables
# ============================================================================

test roots-known {(s + 1)(s^2 + s + 4) in both root orders} -body {
    set found [model::roots {1.0 2.0 5.0 4.0}]
    lassign [model::conjugates $found roots] pairs real
    lassign [lindex $pairs 0] re im
    list [near [lindex $real 0] -1.0 1e-9] [near $re -0.5 1e-9] [near $im [expr {sqrt(15.0) / 2.0}] 1e-9]
} -result {1 1 1}

test roots-empty {a constant has no roots} -body {
    model::roots {0.0 3.0}
} -returnCodes error -result {model::roots: the polynomial has no roots}

test interpolate-known {linear between rows} -body {
    near [model::interpolate {{0.0 1.0} {1.0 3.0} {2.0 7.0}} 1 1.5] 5.0 1e-12
} -result 1

test interpolate-outside {a point outside the table fails} -body {
    model::interpolate {{0.0 1.0} {1.0 3.0}} 1 1.5
} -returnCodes error -match glob -result {*outside the table*}

test interpolate-falling {a table that does not rise fails} -body {
    model::interpolate {{0.0 1.0} {0.0 3.0} {1.0 4.0}} 1 0.5
} -returnCodes error -match glob -result {*does not rise*}

set scratch [makeDirectory model_scratch]

test columns-garbled {a word among the numbers fails} -body {
    set path [file join $scratch garbled.txt]
    set handle [open $path w]
    puts $handle "1.0 2.0\n2.0 nan\n"
    close $handle
    model::read_columns $path 2
} -returnCodes error -match glob -result {*line 2 holds 'nan', not a number}

test columns-width {a short row fails} -body {
    set path [file join $scratch short.txt]
    set handle [open $path w]
    puts $handle "1.0 2.0 3.0\n2.0 4.0\n"
    close $handle
    model::read_columns $path 3
} -returnCodes error -match glob -result {*line 2 holds 2 columns, not 3}

test columns-missing {a missing file fails} -body {
    model::read_columns [file join $scratch none.txt] 2
} -returnCodes error -match glob -result {*cannot read*}

# ============================================================================
# SystemVerilog model and its bench
# ============================================================================

# Parameter file of the ideal ladder at g = 22 uS, with gm rising 3% a code
proc ideal_parameters {path {gm_change {}} {range_1_scale 1.0}} {
    set g0 22e-6
    set ranges [dict create]
    foreach range {0 1} fnominal {1e6 250e3} {
        set cu [expr {$g0 / (2.0 * $model::pi * $fnominal)}]
        set s [model::sections [ideal $g0 $cu] $fnominal]
        if {$range == 1} {
            foreach name {biquad_1 biquad_2} {
                lassign [dict get $s $name] fp qp fz damping
                dict set s $name [list [expr {$fp * $range_1_scale}] $qp [expr {$fz * $range_1_scale}] $damping]
            }
            dict set s f_real [expr {[dict get $s f_real] * $range_1_scale}]
        }
        dict set s g_ref $g0
        dict set s offset 0.0
        dict set ranges $range $s
    }
    set gm {}
    for {set code 0} {$code < 64} {incr code} {
        lappend gm [expr {$g0 * pow(1.03, $code - 32)}]
    }
    foreach {code value} $gm_change { lset gm $code $value }
    model::write_parameters $path $gm $ranges 0.0
}

test parameters-short {a gm table of 63 codes fails} -body {
    model::write_parameters [file join $scratch short.dat] [lrepeat 63 1e-5] {} 0.0
} -returnCodes error -result {model::write_parameters: 63 gm values, not 64}

set verilator_build [file join $scratch verilator]
set verilator_ok [expr {![catch {exec verilator --binary --timing -Wall --no-sched-zero-delay \
    --top-module volgmlp_bench -Mdir $verilator_build -o bench \
    [file join $root model volgmlp.sv] [file join $root model volgmlp_bench.sv] 2>@1} verilator_log]}]

proc bench {path} {
    global verilator_build
    catch {exec [file join $verilator_build bench] +volgmlp_parameters=$path 2>@1} output
    return $output
}

proc printed_failures {output} {
    if {![regexp -line {^bench_failures = (\d+)$} $output -> count]} { return none }
    return $count
}

test verilator-build {the model and its bench build with -Wall} -body {
    if {!$verilator_ok} { return $verilator_log }
    return ok
} -result ok

test bench-ideal {the ideal ladder passes every check at 1 MHz and 250 kHz} -body {
    set path [file join $scratch ideal.dat]
    ideal_parameters $path
    set output [bench $path]
    regexp -line {^cutoff 0 32 (\S+)$} $output -> fc0
    regexp -line {^cutoff 1 32 (\S+)$} $output -> fc1
    list [printed_failures $output] [near $fc0 1.0e6 5e-4] [near $fc1 250.0e3 5e-4]
} -result {0 1 1}

test bench-swapped-gm {two codes with swapped gm fail the rising cutoff} -body {
    set path [file join $scratch swapped.dat]
    ideal_parameters $path [list 10 [expr {22e-6 * pow(1.03, -21)}] 11 [expr {22e-6 * pow(1.03, -22)}]]
    set output [bench $path]
    list [printed_failures $output] [regexp {range 0: cutoff \S+ Hz at code 11, below} $output] \
         [regexp {range 1: cutoff \S+ Hz at code 11, below} $output]
} -result {2 1 1}

test bench-ratio {ranges 2:1 apart fail the 4:1 check at every code} -body {
    set path [file join $scratch ratio.dat]
    ideal_parameters $path {} 2.0
    printed_failures [bench $path]
} -result 64

test bench-missing-file {a missing parameter file stops the model} -body {
    set output [bench [file join $scratch none.dat]]
    list [printed_failures $output] [regexp {cannot read parameter file} $output]
} -result {none 1}

test bench-duplicate {a parameter given twice and another left out stops the model} -body {
    set path [file join $scratch duplicate.dat]
    ideal_parameters $path
    set handle [open $path r]
    set text [read $handle]
    close $handle
    regsub -line {^gm +5 } $text "gm               4 " text
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    set output [bench $path]
    list [printed_failures $output] [regexp {not the 89 distinct ones} $output]
} -result {none 1}

test bench-garbled {a line that is not 'name index value' stops the model} -body {
    set path [file join $scratch garbled.dat]
    ideal_parameters $path
    set handle [open $path a]
    puts $handle "gain"
    close $handle
    set output [bench $path]
    list [printed_failures $output] [regexp {not 'name index value'} $output]
} -result {none 1}

removeDirectory model_scratch
cleanupTests

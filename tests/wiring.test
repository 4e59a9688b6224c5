# ============================================================================
# wiring.test -- wiring capacitance of an extraction by state
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file normalize [file join $here ..]]
source [file join $root scripts wiring.tcl]
set cases [file join $here cases]

proc near {value expected} {
    expr {abs($value - $expected) <= 1e-9 * max(1.0, abs($expected))}
}

proc small {} {
    wiring::read_netlist [file join $::cases wiring_small.spice]
}

# ============================================================================
# Values and reading
# ============================================================================

test value-suffixes {plain, f and p values all come out in fF} -body {
    list [near [wiring::value 5e-15] 5.0] [near [wiring::value 0.002p] 2.0] \
         [near [wiring::value 1.5f] 1.5] [near [wiring::value 2F] 2.0]
} -result {1 1 1 1}

test value-garbled {a negative or garbled value gives nothing} -body {
    list [wiring::value -1f] [wiring::value 1.2.3f] [wiring::value 3x]
} -result {{} {} {}}

test read-sums {capacitors of one net pair add up, in either order, and a self pair drops} -body {
    set pairs [small]
    list [near [dict get $pairs {V1P VSS}] 15.0] [dict exists $pairs {V1P V1P}]
} -result {1 0}

test read-garbled {a wiring capacitor without its value fails} -body {
    wiring::read_netlist [file join $cases wiring_garbled.spice]
} -returnCodes error -match glob -result {*line 4 is not 'Cw net net value'*}

test read-missing {a missing file fails} -body {
    wiring::read_netlist [file join $cases no_such_netlist.spice]
} -returnCodes error -match glob -result {*cannot read*}

test read-empty {a netlist without wiring capacitors fails} -setup {
    set path [makeFile ".subckt bare A VSS\nX0 A VSS cap_cmim l=10u w=10u\n.ends" bare.spice]
} -body {
    wiring::read_netlist $path
} -cleanup {
    removeFile bare.spice
} -returnCodes error -match glob -result {*holds no wiring capacitor*}

test read-two-subcircuits {two subcircuits fail} -setup {
    set path [makeFile ".subckt one A VSS\nCw0 A VSS 1f\n.ends\n.subckt two B VSS\n.ends" two.spice]
} -body {
    wiring::read_netlist $path
} -cleanup {
    removeFile two.spice
} -returnCodes error -match glob -result {*holds 2 .subckt and 2 .ends lines*}

# ============================================================================
# Figures
# ============================================================================

# V1P with S1P: VSS 10 + 5 + 2, VGP 0.7, its bottom net 6, V1N and S1N
# 1.5 + 0.5, other states 3 + 0.25 + 2 + 1.25, a well 9; S1P itself drops.
test nodes-p {every category of the P node} -body {
    set row [dict get [wiring::nodes [small]] V1 p]
    lmap {category expected} {ground 17.0 quiet 0.7 bottom 6.0 opposite 2.0 states 6.5 \
                               internal 9.0 total 41.2} {
        near [dict get $row $category] $expected
    }
} -result {1 1 1 1 1 1 1}

test nodes-n {every category of the N node, which differs from the P node} -body {
    set row [dict get [wiring::nodes [small]] V1 n]
    lmap {category expected} {ground 22.0 quiet 0.1 bottom 0.0 opposite 2.0 states 5.0 \
                               internal 0.0 total 29.1} {
        near [dict get $row $category] $expected
    }
} -result {1 1 1 1 1 1 1}

test couplings-sums {straight and crossed sums and the largest pair of each state pair} -body {
    lmap row [wiring::couplings [small]] {
        lassign $row a b straight crossed net_a net_b largest
        format "%s-%s %.2f %.2f %s %s %.2f" $a $b $straight $crossed $net_a $net_b $largest
    }
} -result {{I2-V1 4.00 4.25 I2P V1N 4.00} {IN-V1 0.00 2.00 INN V1P 2.00}}

test couplings-order {the largest pair is found wherever it stands in the file} -setup {
    set path [makeFile ".subckt order V1P V1N I2P I2N VSS\nCw0 I2P V1N 4f\nCw1 V1P I2P 3f\nCw2 V1P VSS 1f\n.ends" order.spice]
} -body {
    lindex [wiring::couplings [wiring::read_netlist $path]] 0 6
} -cleanup {
    removeFile order.spice
} -result 4.0

test bridge-couplings {couplings between the two nodes of a bridge are listed apart} -body {
    wiring::bridge_couplings [small]
} -result {{V1P V3P 1.25}}

test floating-nets {a bottom net's wiring to VSS and in all} -body {
    lmap row [wiring::floating [small]] {
        lassign $row net state ground total
        format "%s %s %.2f %.2f" $net $state $ground $total
    }
} -result {{xc1_p_bottom V1 8.00 14.00} {xc2_p_plate_b V3 0.00 0.50}}

test quiet-sides {coupling to a quiet net is kept per side} -body {
    set rows [wiring::quiet_couplings [small]]
    set row [lsearch -inline -index 1 [lsearch -all -inline -index 0 $rows V1] VGP]
    list [near [lindex $row 2] 0.7] [near [lindex $row 3] 0.1]
} -result {1 1}

test report-line {the report prints the P node's row} -body {
    set lines [split [wiring::report [small]] \n]
    lsearch -inline -regexp $lines {^V1P }
} -match regexp -result {^V1P\s+17\.0\s+0\.7\s+17\.7\s+6\.0\s+2\.0\s+6\.5\s+9\.0\s+41\.2$}

test report-verdicts {a large coupling passes only when the two sums cancel, P and N pass within 1 %} -setup {
    set lines {.subckt verdicts}
    foreach net {V1P V1N I2P I2N V3P V3N I4P I4N V5P V5N} {
        lappend lines "Cw$net $net VSS 100f"
    }
    lappend lines "Cwa V1P I2P 6f" "Cwb V1N I2N 6f" "Cwc V1P I2N 6.5f" "Cwd V1N I2P 6.5f" \
        "Cwe INN V1P 6f" "Cwg INP V1N 6f" "Cwf V3P VSS 3f" .ends
    set path [makeFile [join $lines \n] verdicts.spice]
} -body {
    set report [split [wiring::report [wiring::read_netlist $path]] \n]
    list [lsearch -inline -regexp $report {^I2-V1 }] [lsearch -inline -regexp $report {^IN-V1 }] \
         [lsearch -inline -regexp $report {^V1 }] [lsearch -inline -regexp $report {^V3 }]
} -cleanup {
    removeFile verdicts.spice
} -match regexp -result {^\{I2-V1 .* 6\.50 \} \{IN-V1 .* 6\.00 over\} \{V1 .* \} \{V3 .* over 1 %\}$}

test report-missing-node {a state node without wiring fails the report} -setup {
    set path [makeFile ".subckt part V1P V1N VSS\nCw0 V1P VSS 1f\nCw1 V1N VSS 1f\n.ends" part.spice]
} -body {
    wiring::report [wiring::read_netlist $path]
} -cleanup {
    removeFile part.spice
} -returnCodes error -match glob -result {*node I2P has no wiring*}

# ============================================================================
# Command line
# ============================================================================

test command-runs {the script prints its report} -body {
    exec tclsh [file join $root scripts wiring.tcl] [file join $cases wiring_small.spice]
} -match glob -result {Wiring of each state node*}

test command-garbled {the script fails on a garbled netlist} -body {
    exec tclsh [file join $root scripts wiring.tcl] [file join $cases wiring_garbled.spice]
} -returnCodes error -match glob -result {*line 4 is not 'Cw net net value'*}

cleanupTests

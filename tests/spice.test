# ============================================================================
# spice.test -- SPICE expressions, flattening and the well junctions
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file normalize [file join $here ..]]
source [file join $root scripts spice.tcl]
set cases [file join $here cases]

proc near {value expected} {
    expr {abs($value - $expected) <= 1e-9 * abs($expected)}
}

# ============================================================================
# Numbers and expressions
# ============================================================================

test number-suffixes {scale suffixes and exponents} -body {
    list [near [spice::number 22u] 22e-6] [near [spice::number 0.0500p] 5e-14] \
         [near [spice::number 1meg] 1e6] [near [spice::number 2e-6] 2e-6] \
         [near [spice::number 1.012] 1.012]
} -result {1 1 1 1 1}

test number-garbled {a word that is no number fails} -body {
    spice::number 1.2.3u
} -returnCodes error -match glob -result {*is not a number}

# The bank's plate side for 1 pF in one unit is 25.77 um: 1.5 fF/um2 of
# area and 40 aF/um of edge, so a factor of 2 in either term shows.
test evaluate-plate-side {the cap_bank side formula} -body {
    set side [spice::evaluate {'(sqrt(2.56e-20 + 6e-3*fixed/units) - 1.6e-10)/3e-3'} \
        [dict create fixed 1e-12 units 1]]
    format %.2f [expr {$side * 1e6}]
} -result 25.77

test evaluate-max {max picks the larger in both orders} -body {
    list [near [spice::evaluate {max(2e-6, w)} {w 3e-6}] 3e-6] \
         [near [spice::evaluate {max(w, 2e-6)} {w 1e-6}] 2e-6]
} -result {1 1}

test evaluate-unknown-name {a name without a value fails} -body {
    spice::evaluate {gm_wn*scale} {gm_wn 6.3e-6}
} -returnCodes error -match glob -result {*'scale' has no value*}

test evaluate-unknown-function {a function that is not known fails} -body {
    spice::evaluate {floor(2.5)} {}
} -returnCodes error -match glob -result {*unknown function 'floor'*}

# ============================================================================
# Flattening
# ============================================================================

test flatten-parameters {instance parameters reach the leaf and nets get prefixes} -setup {
    set path [makeFile {
.param g=2u
.subckt leaf A B s=1
.param w_dev = 'g*s'
X1 A B mid VSS sg13_hv_nmos w=w_dev l=1u
.ends
.subckt top P Q
xa P Q leaf s=3
.ends
} flatten_case.spice]
} -body {
    set devices [spice::flatten [spice::load [list $path]] top]
    set device [lindex $devices 0]
    list [llength $devices] [dict get $device nets] [near [dict get $device params w] 6e-6]
} -cleanup {
    removeFile flatten_case.spice
} -result {1 {P Q xa_mid xa_VSS} 1}

test flatten-port-count {an instance with too few nets fails} -setup {
    set path [makeFile {
.subckt leaf A B
X1 A B A B sg13_hv_nmos w=1u l=1u
.ends
.subckt top P
xa P leaf
.ends
} short_case.spice]
} -body {
    spice::flatten [spice::load [list $path]] top
} -cleanup {
    removeFile short_case.spice
} -returnCodes error -match glob -result {*gives 1 nets to leaf, which has 2 ports*}

# ============================================================================
# Well junctions added to an extraction
# ============================================================================

proc wells {extracted list} {
    global root cases
    set output [file join [temporaryDirectory] wells_out.spice]
    file delete $output
    exec tclsh [file join $root scripts core_wells.tcl] [file join $cases $extracted] \
        [file join $cases $list] $output
    set handle [open $output r]
    set text [read $handle]
    close $handle
    return [regexp -all -inline -line {^Xwell.*$} $text]
}

test wells-two {one isolbox per isolated body, none on the substrate} -body {
    wells wells_extracted.spice wells_two.txt
} -result {{Xwell0 w1 w1 VSS isolbox w=26.310u l=14.510u} {Xwell1 w2 w2 VSS isolbox w=26.310u l=14.510u}}

test wells-count {a count of drawn wells that differs fails} -body {
    wells wells_extracted.spice wells_one.txt
} -returnCodes error -match glob -result {*1 drawn wells but 2 isolated nMOS bodies*}

test wells-garbled {a garbled size line fails} -body {
    wells wells_extracted.spice wells_garbled.txt
} -returnCodes error -match glob -result {*not a height and a width*}

test wells-missing {a missing extraction fails} -body {
    wells no_such.spice wells_two.txt
} -returnCodes error -match glob -result {*cannot read*}

cleanupTests

# ============================================================================
# region.test -- lowest working supply and figure files
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts region.tcl]
set cases [file join $here cases]

set supplies {3.0 3.1 3.2 3.3 3.4 3.5 3.6}

# Works from the threshold up, and counts its calls
proc works_above {threshold supply} {
    incr ::calls
    expr {$supply >= $threshold - 1e-9}
}

proc lowest_with {threshold} {
    set ::calls 0
    set result [region::lowest [list works_above $threshold] $::supplies]
    list [dict get $result supply] $::calls
}

# ============================================================================
# region::lowest
# ============================================================================

test lowest-1.1 {works at the lowest supply, one evaluation} -body {
    lowest_with 2.9
} -result {3.0 1}

test lowest-1.2 {works at no supply, two evaluations} -body {
    lowest_with 3.7
} -result {{} 2}

test lowest-1.3 {works only at the highest supply} -body {
    lindex [lowest_with 3.6] 0
} -result 3.6

test lowest-1.4 {every threshold between the ends} -body {
    lmap threshold {3.1 3.2 3.3 3.4 3.5} { lindex [lowest_with $threshold] 0 }
} -result {3.1 3.2 3.3 3.4 3.5}

test lowest-1.5 {bisection takes at most five evaluations of seven supplies} -body {
    tcl::mathfunc::max {*}[lmap threshold {3.1 3.2 3.3 3.4 3.5 3.6} { lindex [lowest_with $threshold] 1 }]
} -result 5

test lowest-1.6 {every evaluation is reported with its verdict} -body {
    set result [region::lowest [list works_above 3.25] $supplies]
    lsort -real -index 0 [lmap {supply works} [dict get $result verdicts] { list $supply $works }]
} -result {{3.0 0} {3.1 0} {3.2 0} {3.3 1} {3.6 1}}

test lowest-1.7 {a single supply that fails} -body {
    dict get [region::lowest [list works_above 3.5] {3.3}] supply
} -result {}

test lowest-2.1 {supplies out of order} -body {
    region::lowest [list works_above 3.3] {3.0 3.2 3.1}
} -returnCodes error -match glob -result {*3.1 does not rise above 3.2}

test lowest-2.2 {no supplies} -body {
    region::lowest [list works_above 3.3] {}
} -returnCodes error -match glob -result {*no supplies*}

test lowest-2.3 {evaluation that is not a verdict} -body {
    region::lowest [list apply {{supply} { return maybe }}] $supplies
} -returnCodes error -match glob -result {*gave 'maybe'*}

test lowest-2.4 {evaluation that fails} -body {
    region::lowest [list apply {{supply} { error "ngspice stopped" }}] $supplies
} -returnCodes error -result {ngspice stopped}

test lowest-2.5 {supply that is not a number} -body {
    region::lowest [list works_above 3.3] {3.0 high}
} -returnCodes error -match glob -result {*'high' is not a number}

# ============================================================================
# region::worst
# ============================================================================

test worst-1.1 {largest magnitude, negative figure first} -body {
    region::worst {-25.1 3.2} both
} -result -25.1

test worst-1.2 {largest magnitude, negative figure last} -body {
    region::worst {3.2 -25.1} both
} -result -25.1

test worst-1.3 {largest magnitude, positive figure} -body {
    list [region::worst {-1.2 3.2} both] [region::worst {3.2 -1.2} both]
} -result {3.2 3.2}

test worst-1.4 {largest, both orders} -body {
    list [region::worst {-44.4 -42.5} max] [region::worst {-42.5 -44.4} max]
} -result {-42.5 -42.5}

test worst-1.5 {smallest, both orders} -body {
    list [region::worst {57.7 41.0} min] [region::worst {41.0 57.7} min]
} -result {41.0 41.0}

test worst-2.1 {no figures} -body {
    region::worst {} max
} -returnCodes error -match glob -result {*no figures*}

test worst-2.2 {unknown sense} -body {
    region::worst {1 2} above
} -returnCodes error -match glob -result {*'above' is not max, min or both}

# ============================================================================
# region::read_values
# ============================================================================

test values-1.1 {figures by row and place} -body {
    set values [region::read_values [file join $cases values_good.csv]]
    list [dict get $values cutoff_region {tt_3v0 range=1}] [dict get $values thd_region {tt_3v0 range=0}]
} -result {-24.87 -44.4}

test values-1.2 {rows read} -body {
    dict keys [region::read_values [file join $cases values_good.csv]]
} -result {cutoff_region thd_region}

test values-2.1 {missing file} -body {
    region::read_values [file join $cases values_absent.csv]
} -returnCodes error -match glob -result {*cannot read*values_absent.csv}

test values-2.2 {other header} -body {
    region::read_values [file join $cases values_header.csv]
} -returnCodes error -match glob -result {*does not start with the header*}

test values-2.3 {garbled figure} -body {
    region::read_values [file join $cases values_garbled.csv]
} -returnCodes error -match glob -result {*line 3 holds '-2x.87'*}

test values-2.4 {missing field} -body {
    region::read_values [file join $cases values_short.csv]
} -returnCodes error -match glob -result {*line 3 has 4 fields*}

test values-2.5 {NaN figure} -body {
    region::read_values [file join $cases values_nan.csv]
} -returnCodes error -match glob -result {*line 2 holds 'nan'*}

test values-2.6 {header alone} -body {
    region::read_values [file join $cases values_empty.csv]
} -returnCodes error -match glob -result {*holds no figures*}

# ============================================================================
# region::row_status
# ============================================================================

test status-1.1 {missed row} -body {
    region::row_status [file join $cases table_good.md] "Cutoff error after trim"
} -result missed

test status-1.2 {met row} -body {
    region::row_status [file join $cases table_good.md] \
        "THD at 0.4 Vpp differential output and fc/5 after trim"
} -result met

test status-2.1 {row not in the table} -body {
    region::row_status [file join $cases table_good.md] "Ripple rejection"
} -returnCodes error -match glob -result {*no row 'Ripple rejection'*}

test status-2.2 {status that is neither met nor missed} -body {
    region::row_status [file join $cases table_status.md] "Cutoff error after trim"
} -returnCodes error -match glob -result {*has the status 'not run'*}

test status-2.3 {row standing twice} -body {
    region::row_status [file join $cases table_twice.md] "Cutoff error after trim"
} -returnCodes error -match glob -result {*stands twice*}

test status-2.4 {missing file} -body {
    region::row_status [file join $cases table_absent.md] "Cutoff error after trim"
} -returnCodes error -match glob -result {*cannot read*table_absent.md}

cleanupTests

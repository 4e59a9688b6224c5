#!/usr/bin/env tclsh
# ============================================================================
# model.tcl -- ladder state equations to the model's poles and zeros
# ============================================================================

package require Tcl 8.6
package provide model 1.0

namespace eval model {
    variable states {V1 I2 V3 I4 V5}

    # Element pairs: input state, output state and sign in the ladder
    variable elements {
        IN  V1  1
        IN  V1  1
        V1  V1 -1
        I2  V1 -1
        V1  I2  1
        V3  I2 -1
        I2  V3  1
        I4  V3 -1
        V3  I4  1
        V5  I4 -1
        I4  V5  1
        V5  V5 -1
    }

    # Bridges: name and the states that they join
    variable bridges {C2 {V1 V3} C4 {V3 V5}}

    variable pi 3.14159265358979

    # Root finder limits
    variable iterations 2000
    variable tolerance  1e-13
}

# ============================================================================
# Checks
# ============================================================================

proc model::finite {value} {
    expr {[string is double -strict $value] && $value == $value && abs($value) < 1e300}
}

proc model::require {caller values names} {
    foreach name $names {
        if {![dict exists $values $name]} {
            error "$caller: no $name"
        }
        set value [dict get $values $name]
        if {![finite $value]} {
            error "$caller: $name is '$value', not a number"
        }
    }
}

# ============================================================================
# Real matrices, as lists of rows
# ============================================================================

proc model::zeros {n} {
    lrepeat $n [lrepeat $n 0.0]
}

proc model::identity {n} {
    set matrix [zeros $n]
    for {set i 0} {$i < $n} {incr i} { lset matrix $i $i 1.0 }
    return $matrix
}

proc model::multiply {a b} {
    set n [llength $a]
    set columns [llength [lindex $b 0]]
    set result {}
    for {set i 0} {$i < $n} {incr i} {
        set row {}
        for {set j 0} {$j < $columns} {incr j} {
            set sum 0.0
            for {set k 0} {$k < [llength $b]} {incr k} {
                set sum [expr {$sum + [lindex $a $i $k] * [lindex $b $k $j]}]
            }
            lappend row $sum
        }
        lappend result $row
    }
    return $result
}

proc model::times {matrix vector} {
    set result {}
    foreach row $matrix {
        set sum 0.0
        foreach x $row y $vector { set sum [expr {$sum + $x * $y}] }
        lappend result $sum
    }
    return $result
}

proc model::dot {x y} {
    set sum 0.0
    foreach a $x b $y { set sum [expr {$sum + $a * $b}] }
    return $sum
}

# Solves a X = B by Gauss-Jordan elimination with partial pivoting, B a
# matrix of one or more columns.
proc model::solve {a b} {
    set n [llength $a]
    set rows {}
    for {set i 0} {$i < $n} {incr i} {
        lappend rows [concat [lindex $a $i] [lindex $b $i]]
    }
    set width [llength [lindex $rows 0]]
    set scale 0.0
    foreach row $a { foreach x $row { set scale [expr {max($scale, abs($x))}] } }
    for {set column 0} {$column < $n} {incr column} {
        set pivot $column
        for {set i [expr {$column + 1}]} {$i < $n} {incr i} {
            if {abs([lindex $rows $i $column]) > abs([lindex $rows $pivot $column])} {
                set pivot $i
            }
        }
        if {abs([lindex $rows $pivot $column]) <= 1e-14 * $scale} {
            error "model::solve: the matrix is singular"
        }
        set swap [lindex $rows $pivot]
        lset rows $pivot [lindex $rows $column]
        lset rows $column $swap
        set head [lindex $rows $column $column]
        lset rows $column [lmap x [lindex $rows $column] {expr {$x / $head}}]
        for {set i 0} {$i < $n} {incr i} {
            if {$i == $column} { continue }
            set factor [lindex $rows $i $column]
            if {$factor == 0.0} { continue }
            lset rows $i [lmap x [lindex $rows $i] y [lindex $rows $column] {expr {$x - $factor * $y}}]
        }
    }
    return [lmap row $rows {lrange $row $n end}]
}

# ============================================================================
# Complex numbers, as {real imaginary}
# ============================================================================

proc model::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

proc model::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]
}

proc model::csub {a b} {
    list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]
}

proc model::cabs {a} {
    expr {hypot([lindex $a 0], [lindex $a 1])}
}

# Value of a real polynomial, highest power first, at a complex point
proc model::horner {coefficients z} {
    set value {0.0 0.0}
    foreach c $coefficients {
        set value [cmul $value $z]
        lset value 0 [expr {[lindex $value 0] + $c}]
    }
    return $value
}

# ============================================================================
# Polynomials
# ============================================================================

# Characteristic polynomial of A and the numerator c' adj(sI - A) b, both
# highest power first, by the Faddeev-LeVerrier recursion.
proc model::transfer {a b c} {
    set n [llength $a]
    set m [identity $n]
    set denominator {1.0}
    set numerator {}
    for {set k 1} {$k <= $n} {incr k} {
        lappend numerator [dot $c [times $m $b]]
        set am [multiply $a $m]
        set trace 0.0
        for {set i 0} {$i < $n} {incr i} { set trace [expr {$trace + [lindex $am $i $i]}] }
        set coefficient [expr {-$trace / $k}]
        lappend denominator $coefficient
        set m $am
        for {set i 0} {$i < $n} {incr i} {
            lset m $i $i [expr {[lindex $m $i $i] + $coefficient}]
        }
    }
    return [list $numerator $denominator]
}

# Roots of a real polynomial, highest power first, by the Durand-Kerner
# iteration; a leading coefficient of nil is dropped first.
proc model::roots {coefficients} {
    variable iterations
    variable tolerance
    while {[llength $coefficients] > 1 && [lindex $coefficients 0] == 0.0} {
        set coefficients [lrange $coefficients 1 end]
    }
    set degree [expr {[llength $coefficients] - 1}]
    if {$degree < 1} {
        error "model::roots: the polynomial has no roots"
    }
    set lead [lindex $coefficients 0]
    set monic [lmap c $coefficients {expr {double($c) / $lead}}]
    set radius 1.0
    foreach c [lrange $monic 1 end] { set radius [expr {max($radius, abs($c))}] }
    set points {}
    set seed {0.4 0.9}
    set power {1.0 0.0}
    for {set k 0} {$k < $degree} {incr k} {
        set power [cmul $power $seed]
        lappend points $power
    }
    for {set round 0} {$round < $iterations} {incr round} {
        set largest 0.0
        for {set k 0} {$k < $degree} {incr k} {
            set z [lindex $points $k]
            set product {1.0 0.0}
            for {set j 0} {$j < $degree} {incr j} {
                if {$j != $k} { set product [cmul $product [csub $z [lindex $points $j]]] }
            }
            set step [cdiv [horner $monic $z] $product]
            lset points $k [csub $z $step]
            set largest [expr {max($largest, [cabs $step])}]
        }
        if {$largest <= $tolerance * $radius} { return $points }
    }
    error "model::roots: no convergence after $iterations rounds"
}

# Pairs complex roots with their conjugates. Returns the roots with a
# positive imaginary part and the real roots, each as a list.
proc model::conjugates {points what} {
    set upper {}
    set real  {}
    foreach z $points {
        lassign $z re im
        if {abs($im) <= 1e-9 * [cabs $z]} {
            lappend real $re
        } elseif {$im > 0} {
            lappend upper $z
        }
    }
    if {2 * [llength $upper] + [llength $real] != [llength $points]} {
        error "model::conjugates: the $what do not come in conjugate pairs"
    }
    return [list $upper $real]
}

# ============================================================================
# Ladder state equations
# ============================================================================

# Capacitance matrix C, conductance matrix G and input vector B of the
# differential ladder, C x' = G x + B u with x = {V1 I2 V3 I4 V5}. Each
# element carries g (1 - s tau), so its delay joins C.
proc model::equations {figures} {
    variable states
    variable elements
    variable bridges
    require model::equations $figures {g go tau cin cout cmfb_g cmfb_c buffer_cin}
    foreach state $states {
        require model::equations [dict get $figures bank] $state
        require model::equations [dict get $figures wiring] $state
    }
    set g   [dict get $figures g]
    set tau [dict get $figures tau]
    set n [llength $states]
    set c [zeros $n]
    set conductance [zeros $n]
    set input [lrepeat $n 0.0]

    foreach {from to sign} $elements {
        set row [lsearch -exact $states $to]
        lset conductance $row $row [expr {[lindex $conductance $row $row] - [dict get $figures go]}]
        lset c $row $row [expr {[lindex $c $row $row] + [dict get $figures cout]}]
        if {$from eq "IN"} {
            lset input $row [expr {[lindex $input $row] + $sign * $g}]
            continue
        }
        set column [lsearch -exact $states $from]
        lset conductance $row $column [expr {[lindex $conductance $row $column] + $sign * $g}]
        lset c $row $column [expr {[lindex $c $row $column] + $sign * $g * $tau}]
        lset c $column $column [expr {[lindex $c $column $column] + [dict get $figures cin]}]
    }

    foreach state $states {
        set i [lsearch -exact $states $state]
        set node [expr {[dict get $figures bank $state] + [dict get $figures wiring $state] \
                        + [dict get $figures cmfb_c]}]
        lset c $i $i [expr {[lindex $c $i $i] + $node}]
        lset conductance $i $i [expr {[lindex $conductance $i $i] - [dict get $figures cmfb_g]}]
    }
    set last [expr {$n - 1}]
    lset c $last $last [expr {[lindex $c $last $last] + [dict get $figures buffer_cin]}]

    foreach {bridge joined} $bridges {
        require model::equations [dict get $figures bridge $bridge] {c shunt_a shunt_b}
        lassign [lmap state $joined {lsearch -exact $states $state}] a b
        set value [dict get $figures bridge $bridge c]
        lset c $a $a [expr {[lindex $c $a $a] + $value + [dict get $figures bridge $bridge shunt_a]}]
        lset c $b $b [expr {[lindex $c $b $b] + $value + [dict get $figures bridge $bridge shunt_b]}]
        lset c $a $b [expr {[lindex $c $a $b] - $value}]
        lset c $b $a [expr {[lindex $c $b $a] - $value}]
    }
    return [list $c $conductance $input]
}

# ============================================================================
# Poles, zeros and sections
# ============================================================================

# Sections of the ladder's response from V_in to the output, frequencies
# in Hz: two biquads {f_pole q_pole f_zero damping_zero} and the real
# pole, with the DC gain. The first biquad holds the lower-Q pole pair and
# the upper zero, the second the high-Q pair and the lower zero, as each
# zero pairs with the nearer pole pair.
proc model::sections {figures fnominal} {
    variable pi
    variable states
    lassign [equations $figures] c conductance input
    set omega [expr {2.0 * $pi * $fnominal}]
    set n [llength $states]

    # Normalised state matrix
    set solved [solve $c [lmap row $conductance x $input {concat $row $x}]]
    set a {}
    set b {}
    foreach row $solved {
        lappend a [lmap x [lrange $row 0 [expr {$n - 1}]] {expr {$x / $omega}}]
        lappend b [expr {[lindex $row end] / $omega}]
    }
    set output [lrepeat $n 0.0]
    lset output end [dict get $figures buffer_gain]
    lassign [transfer $a $b $output] numerator denominator

    # Poles
    lassign [conjugates [roots $denominator] poles] pairs real
    if {[llength $pairs] != 2 || [llength $real] != 1} {
        error "model::sections: the poles are not two pairs and one real pole"
    }
    set biquads {}
    foreach z $pairs {
        lassign $z re im
        if {$re >= 0.0} { error "model::sections: a pole pair lies in the right half plane" }
        set magnitude [cabs $z]
        lappend biquads [list [expr {$magnitude * $fnominal}] [expr {$magnitude / (-2.0 * $re)}]]
    }
    set biquads [lsort -real -index 1 $biquads]
    if {[lindex $real 0] >= 0.0} { error "model::sections: the real pole lies in the right half plane" }
    set f_real [expr {-[lindex $real 0] * $fnominal}]

    # Zeros
    lassign [conjugates [roots $numerator] zeros] zero_pairs zero_real
    if {[llength $zero_pairs] != 2 || [llength $zero_real] != 0} {
        error "model::sections: the zeros are not two pairs"
    }
    set notches {}
    foreach z $zero_pairs {
        set magnitude [cabs $z]
        lappend notches [list [expr {$magnitude * $fnominal}] [expr {-[lindex $z 0] / $magnitude}]]
    }
    set notches [lsort -real -decreasing -index 0 $notches]

    # DC gain
    set gain [expr {[lindex $numerator end] / [lindex $denominator end]}]

    return [dict create \
        biquad_1  [concat [lindex $biquads 0] [lindex $notches 0]] \
        biquad_2  [concat [lindex $biquads 1] [lindex $notches 1]] \
        f_real    $f_real \
        gain      $gain]
}

# Magnitude of the sections' response relative to DC at f, in dB
proc model::relative_db {sections f} {
    variable pi
    set response {1.0 0.0}
    foreach name {biquad_1 biquad_2} {
        lassign [dict get $sections $name] fp qp fz damping
        set s [list 0.0 [expr {$f / $fp}]]
        set ratio [expr {$fz / $fp}]
        set zero [list [expr {$ratio * $ratio - ($f / $fp) ** 2}] [expr {2.0 * $damping * $ratio * $f / $fp}]]
        set pole [list [expr {1.0 - ($f / $fp) ** 2}] [expr {$f / $fp / $qp}]]
        set section [cdiv $zero $pole]
        set section [list [expr {[lindex $section 0] / ($ratio * $ratio)}] \
                          [expr {[lindex $section 1] / ($ratio * $ratio)}]]
        set response [cmul $response $section]
    }
    set real [dict get $sections f_real]
    set response [cdiv $response [list 1.0 [expr {$f / $real}]]]
    return [expr {20.0 * log10([cabs $response])}]
}

# Cutoff of the sections, the last frequency where the gain is 1 dB below
# DC: searched down from three times the high-Q pole, then bisected.
proc model::cutoff {sections} {
    set top [expr {3.0 * [lindex [dict get $sections biquad_2] 0]}]
    set high $top
    set low  [expr {$high / 1.005}]
    while {[relative_db $sections $low] < -1.0} {
        set high $low
        set low [expr {$low / 1.005}]
        if {$low < 1e-3 * $top} { error "model::cutoff: the gain never lies within 1 dB of DC" }
    }
    for {set round 0} {$round < 40} {incr round} {
        set middle [expr {sqrt($low * $high)}]
        if {[relative_db $sections $middle] < -1.0} {
            set high $middle
        } else {
            set low $middle
        }
    }
    return [expr {sqrt($low * $high)}]
}

# ============================================================================
# Parameter file of the SystemVerilog model
# ============================================================================

# Writes lines of 'name index value': gm per code, then per range the
# reference gm and the sections at it, the gain and the output offset.
proc model::write_parameters {path gm ranges common_offset} {
    if {[llength $gm] != 64} {
        error "model::write_parameters: [llength $gm] gm values, not 64"
    }
    set lines {}
    set code 0
    foreach value $gm {
        if {![finite $value] || $value <= 0} {
            error "model::write_parameters: gm at code $code is '$value'"
        }
        lappend lines [format "%-15s %2d %.9e" gm $code $value]
        incr code
    }
    foreach range {0 1} {
        set entry [dict get $ranges $range]
        require model::write_parameters $entry {g_ref f_real gain offset}
        set values [list g_ref [dict get $entry g_ref]]
        foreach k {1 2} {
            lassign [dict get $entry biquad_$k] fp qp fz damping
            lappend values pole_${k}_hz $fp pole_${k}_q $qp zero_${k}_hz $fz zero_${k}_damping $damping
        }
        lappend values real_pole_hz [dict get $entry f_real] gain [dict get $entry gain] \
            offset [dict get $entry offset]
        foreach {name value} $values {
            if {![finite $value]} {
                error "model::write_parameters: $name of range $range is '$value'"
            }
            lappend lines [format "%-15s %2d %.9e" $name $range $value]
        }
    }
    if {![finite $common_offset]} {
        error "model::write_parameters: common offset is '$common_offset'"
    }
    lappend lines [format "%-15s %2d %.9e" common_offset 0 $common_offset]
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
}

# ============================================================================
# Block run records
# ============================================================================

# Rows of a whitespace-separated table of numbers with a given count of
# columns, as written by wrdata
proc model::read_columns {path columns} {
    if {![file readable $path]} {
        error "model::read_columns: cannot read $path"
    }
    set handle [open $path r]
    set lines [split [read $handle] \n]
    close $handle
    set rows {}
    set number 0
    foreach line $lines {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} { continue }
        if {[llength $fields] != $columns} {
            error "model::read_columns: $path line $number holds [llength $fields] columns, not $columns"
        }
        foreach value $fields {
            if {![finite $value]} {
                error "model::read_columns: $path line $number holds '$value', not a number"
            }
        }
        lappend rows $fields
    }
    if {[llength $rows] == 0} {
        error "model::read_columns: $path holds no rows"
    }
    return $rows
}

# Value of column `column` at x, linear between the rows of a table whose
# first column rises; x outside the table is an error.
proc model::interpolate {rows column x} {
    set first [lindex $rows 0 0]
    set last  [lindex $rows end 0]
    if {$x < $first || $x > $last} {
        error [format "model::interpolate: %.4f lies outside the table's %.4f to %.4f" $x $first $last]
    }
    for {set i 1} {$i < [llength $rows]} {incr i} {
        set x0 [lindex $rows [expr {$i - 1}] 0]
        set x1 [lindex $rows $i 0]
        if {$x1 <= $x0} {
            error "model::interpolate: the table does not rise at row $i"
        }
        if {$x <= $x1} {
            set y0 [lindex $rows [expr {$i - 1}] $column]
            set y1 [lindex $rows $i $column]
            return [expr {$y0 + ($x - $x0) / ($x1 - $x0) * ($y1 - $y0)}]
        }
    }
}

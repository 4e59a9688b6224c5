# ============================================================================
# trim.tcl -- cutoff measurement and trim code search
# ============================================================================

package require Tcl 8.6
package provide trim 1.0

namespace eval trim {
    namespace export read_sweep measure notches search

    variable min_points 20
    variable largest    1.7976931348623157e308
}

# ============================================================================
# Number checks
# ============================================================================

proc trim::finite {text} {
    variable largest
    if {![string is double -strict $text]} { return 0 }
    if {[catch {expr {double($text)}} value]} { return 0 }
    return [expr {abs($value) <= $largest}]
}

proc trim::check_sweep {caller freqs gains} {
    if {[llength $freqs] != [llength $gains]} {
        error "$caller: [llength $freqs] frequencies but [llength $gains] gains"
    }
    if {[llength $freqs] < 2} {
        error "$caller: a sweep needs at least 2 points"
    }
    foreach f $freqs g $gains {
        if {![finite $f] || ![finite $g]} {
            error "$caller: point ($f, $g) is not a pair of finite numbers"
        }
    }
    if {[lindex $freqs 0] <= 0} {
        error "$caller: frequencies must be positive"
    }
    set previous {}
    foreach f $freqs {
        if {$previous ne "" && $f <= $previous} {
            error "$caller: frequency $f does not rise above $previous"
        }
        set previous $f
    }
}

# ============================================================================
# Sweep file
# ============================================================================

# Reads the "frequency gain_db" rows that ngspice's wrdata writes for one
# real vector of an AC run, optionally under a wr_vecnames header line.
proc trim::read_sweep {path} {
    variable min_points
    if {![file readable $path]} {
        error "trim::read_sweep: cannot read $path"
    }
    set handle [open $path r]
    set lines [split [read $handle] \n]
    close $handle

    set freqs {}
    set gains {}
    set count 0
    foreach line $lines {
        incr count
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} { continue }
        if {[llength $freqs] == 0 && [string equal -nocase [lindex $fields 0] frequency]} {
            continue
        }
        if {[llength $fields] != 2} {
            error "trim::read_sweep: $path line $count has [llength $fields] fields, expected frequency and gain"
        }
        lassign $fields f g
        if {![finite $f] || ![finite $g]} {
            error "trim::read_sweep: $path line $count is not numeric: '[string trim $line]'"
        }
        if {[llength $freqs] > 0 && $f <= [lindex $freqs end]} {
            error "trim::read_sweep: $path line $count: frequency $f does not rise above [lindex $freqs end]"
        }
        lappend freqs [expr {double($f)}]
        lappend gains [expr {double($g)}]
    }
    if {[llength $freqs] < $min_points} {
        error "trim::read_sweep: $path holds [llength $freqs] points, fewer than $min_points"
    }
    if {[lindex $freqs 0] <= 0} {
        error "trim::read_sweep: $path starts at a frequency that is not positive"
    }
    return [list $freqs $gains]
}

# ============================================================================
# Measurement
# ============================================================================

# Gain at frequency f, linear in log frequency between the sweep's points.
proc trim::gain_at {freqs gains f} {
    set last [expr {[llength $freqs] - 1}]
    for {set i 0} {$i < $last} {incr i} {
        set f1 [lindex $freqs [expr {$i + 1}]]
        if {$f <= $f1} { break }
    }
    set f0 [lindex $freqs $i]
    set f1 [lindex $freqs [expr {$i + 1}]]
    set g0 [lindex $gains $i]
    set g1 [lindex $gains [expr {$i + 1}]]
    set t  [expr {log($f / $f0) / log($f1 / $f0)}]
    return [expr {$g0 + $t * ($g1 - $g0)}]
}

# Gains of the points strictly inside (low, high) plus the two end gains.
proc trim::gains_within {freqs gains low high} {
    set result [list [gain_at $freqs $gains $low] [gain_at $freqs $gains $high]]
    foreach f $freqs g $gains {
        if {$f > $low && $f < $high} { lappend result $g }
    }
    return $result
}

proc trim::measure {freqs gains fnominal} {
    check_sweep trim::measure $freqs $gains
    if {![finite $fnominal] || $fnominal <= 0} {
        error "trim::measure: nominal frequency '$fnominal' is not a positive number"
    }

    # Last -1 dB crossing
    set dc     [lindex $gains 0]
    set target [expr {$dc - 1.0}]
    set fc     {}
    set last   [expr {[llength $freqs] - 1}]
    for {set i 0} {$i < $last} {incr i} {
        set g0 [lindex $gains $i]
        set g1 [lindex $gains [expr {$i + 1}]]
        if {$g0 >= $target && $g1 < $target} {
            set f0 [lindex $freqs $i]
            set f1 [lindex $freqs [expr {$i + 1}]]
            set t  [expr {($g0 - $target) / ($g0 - $g1)}]
            set fc [expr {$f0 * exp($t * log($f1 / $f0))}]
        }
    }
    if {$fc eq ""} {
        error "trim::measure: the gain never falls 1 dB below its DC value"
    }
    if {[lindex $freqs end] < 10.0 * $fc} {
        error [format "trim::measure: the sweep ends at %g Hz, below 10 fc = %g Hz" \
            [lindex $freqs end] [expr {10.0 * $fc}]]
    }

    # Passband and stopband
    set passband [gains_within $freqs $gains [lindex $freqs 0] [expr {0.9 * $fc}]]
    set stopband [gains_within $freqs $gains [expr {1.55 * $fc}] [expr {10.0 * $fc}]]
    set ripple   [expr {[tcl::mathfunc::max {*}$passband] - [tcl::mathfunc::min {*}$passband]}]
    set atten    [expr {$dc - [tcl::mathfunc::max {*}$stopband]}]

    return [dict create \
        fc         $fc \
        fc_err_pct [expr {100.0 * ($fc / $fnominal - 1.0)}] \
        ripple_db  $ripple \
        atten_db   $atten \
        dc_db      $dc]
}

# Transmission zeros between fc and 10 fc, in units of fc. A notch is a
# local minimum at least 3 dB below the gain 5% to either side of it. Loss
# at the slow corner leaves the first notch only 5 dB deep on that scale. Near a
# zero, lossy or not, the squared magnitude is a parabola in frequency, so
# each notch is placed at the vertex through the minimum and its neighbours.
proc trim::notches {freqs gains fc} {
    check_sweep trim::notches $freqs $gains
    if {![finite $fc] || $fc <= 0} {
        error "trim::notches: cutoff '$fc' is not a positive number"
    }
    set found {}
    set last [expr {[llength $freqs] - 1}]
    for {set i 1} {$i < $last} {incr i} {
        set f [lindex $freqs $i]
        if {$f <= $fc || $f >= 10.0 * $fc} { continue }
        set g      [lindex $gains $i]
        set before [lindex $gains [expr {$i - 1}]]
        set after  [lindex $gains [expr {$i + 1}]]
        if {!($g < $before && $g <= $after)} { continue }
        if {[expr {1.05 * $f}] > [lindex $freqs end]} { continue }
        set shoulder [expr {min([gain_at $freqs $gains [expr {$f / 1.05}]], \
                                [gain_at $freqs $gains [expr {1.05 * $f}]])}]
        if {$shoulder - $g < 3.0} { continue }

        # Vertex of the parabola through the squared magnitudes
        set x0 [lindex $freqs [expr {$i - 1}]]
        set x2 [lindex $freqs [expr {$i + 1}]]
        set y0 [expr {pow(10.0, $before / 10.0)}]
        set y1 [expr {pow(10.0, $g / 10.0)}]
        set y2 [expr {pow(10.0, $after / 10.0)}]
        set numerator   [expr {($f - $x0)**2 * ($y1 - $y2) - ($f - $x2)**2 * ($y1 - $y0)}]
        set denominator [expr {($f - $x0) * ($y1 - $y2) - ($f - $x2) * ($y1 - $y0)}]
        set zero [expr {$f - 0.5 * $numerator / $denominator}]
        lappend found [expr {$zero / $fc}]
    }
    if {[llength $found] != 2} {
        error "trim::notches: [llength $found] notches between fc and 10 fc, expected 2"
    }
    return $found
}

# ============================================================================
# Code search
# ============================================================================

# Runs one evaluation, caches it, and checks that the cutoff rises with
# the code over every code evaluated so far.
proc trim::evaluate_code {evaluate code cacheName fnominal} {
    upvar 1 $cacheName cache
    if {[dict exists $cache $code]} {
        return [dict get $cache $code]
    }
    remember $code [{*}$evaluate $code] cache $fnominal
    return [dict get $cache $code]
}

# Codes whose cutoff equals the highest code's, at or above the nominal
# cutoff, form a flat top where the VG lines sit at their rails. Equal
# cutoffs are allowed there only, so the search goes on below the top.
proc trim::remember {code fc cacheName fnominal} {
    upvar 1 $cacheName cache
    if {![finite $fc] || $fc <= 0} {
        error "trim::search: code $code gave the cutoff '$fc', not a positive number"
    }
    dict set cache $code [expr {double($fc)}]

    set codes [lsort -integer [dict keys $cache]]
    set top [dict get $cache [lindex $codes end]]
    set previous_code {}
    foreach known $codes {
        set value [dict get $cache $known]
        if {$previous_code ne ""} {
            set previous [dict get $cache $previous_code]
            set flat_top [expr {$top >= $fnominal && [same $value $top] && [same $previous $top]}]
            if {$value <= $previous && !$flat_top} {
                error [format "trim::search: cutoff does not rise with the code: %g Hz at code %d, %g Hz at code %d" \
                    $previous $previous_code $value $known]
            }
        }
        set previous_code $known
    }
}

# Lowest evaluated code of a flat top below the highest code, or ""
proc trim::flat_top {cache fnominal} {
    set codes [lsort -integer [dict keys $cache]]
    set top [dict get $cache [lindex $codes end]]
    if {$top < $fnominal} { return "" }
    set lowest ""
    foreach known [lrange $codes 0 end-1] {
        if {[same [dict get $cache $known] $top]} {
            set lowest $known
            break
        }
    }
    return $lowest
}

proc trim::same {first second} {
    expr {abs($first - $second) <= 1e-4 * abs($second)}
}

# Code at which the cutoff meets the nominal, by Lagrange interpolation
# of the code against log fc through the given codes (Brent's inverse
# interpolation); empty when two of them share a cutoff
proc trim::interpolate {cache codes fnominal} {
    set levels {}
    foreach code $codes {
        set fc [dict get $cache $code]
        if {![finite $fc] || $fc <= 0} {
            return ""
        }
        lappend levels [expr {log($fc)}]
    }
    set level  [expr {log($fnominal)}]
    set target 0.0
    foreach code $codes own $levels {
        set weight 1.0
        foreach other $levels {
            if {$other == $own} {
                continue
            }
            set weight [expr {$weight * ($level - $other) / ($own - $other)}]
        }
        set target [expr {$target + $weight * $code}]
    }
    if {[llength [lsort -unique -real $levels]] != [llength $levels]} {
        return ""
    }
    return $target
}

proc trim::search {evaluate fnominal lo hi {start ""} {step ""}} {
    if {![string is integer -strict $lo] || ![string is integer -strict $hi] || $lo > $hi} {
        error "trim::search: code range '$lo'..'$hi' is not an ordered pair of integers"
    }
    if {![finite $fnominal] || $fnominal <= 0} {
        error "trim::search: nominal frequency '$fnominal' is not a positive number"
    }
    if {$start ne ""} {
        if {![string is integer -strict $start] || $start < $lo || $start > $hi} {
            error "trim::search: start code '$start' is not a code from $lo to $hi"
        }
        if {![finite $step] || $step <= 1.0} {
            error "trim::search: step '$step' is not a cutoff ratio above 1"
        }
        if {$hi - $lo > 1} {
            return [search_from $evaluate $fnominal $lo $hi $start $step]
        }
    }
    set cache [dict create]

    # Range ends, both evaluated so that a falling response shows at once.
    # Ends and middle within 0.01% of each other (a three-hundredth of one
    # code's 3% step) mean that the code has no hold on the cutoff at all
    # (a VG line on its rail), so the top code is returned and marked flat.
    set f_lo [evaluate_code $evaluate $lo cache $fnominal]
    set f_hi [{*}$evaluate $hi]
    if {$hi - $lo > 1 && [finite $f_hi] && [same $f_hi $f_lo]} {
        set middle [expr {($lo + $hi) / 2}]
        set f_middle [{*}$evaluate $middle]
        if {[finite $f_middle] && [same $f_middle $f_lo]} {
            return [dict create code $hi fc $f_hi evaluations 3 clipped 1 flat 1]
        }
        remember $middle $f_middle cache $fnominal
    }
    remember $hi $f_hi cache $fnominal
    if {$fnominal <= $f_lo} {
        return [dict create code $lo fc $f_lo evaluations [dict size $cache] \
            clipped [expr {$fnominal < $f_lo}]]
    }
    if {$fnominal > $f_hi} {
        return [dict create code $hi fc $f_hi evaluations [dict size $cache] clipped 1]
    }
    return [narrow $evaluate $fnominal $cache $lo $hi [list $lo $hi]]
}

# Search from a start code and the code that the nominal step per code
# predicts from it. Codes on the same side of the nominal are followed by
# the secant through the two latest, at least one code further out, and
# by the range end after two such moves, until the nominal is bracketed.
# Start and prediction within 0.01% of each other take both ends as well,
# and all four equal mark the top code flat, as a search from the ends does.
proc trim::search_from {evaluate fnominal lo hi start step} {
    set cache [dict create]
    set f_start [evaluate_code $evaluate $start cache $fnominal]
    set guess [expr {int(round($start + log($fnominal / $f_start) / log($step)))}]
    if {$guess == $start} {
        set guess [expr {$f_start < $fnominal ? $start + 1 : $start - 1}]
    }
    set guess  [expr {min(max($guess, $lo), $hi)}]
    set f_guess [{*}$evaluate $guess]
    if {[finite $f_guess] && [same $f_guess $f_start]} {
        set known [dict create $start $f_start $guess $f_guess]
        foreach end {lo hi} {
            set code [set $end]
            if {![dict exists $known $code]} {
                dict set known $code [{*}$evaluate $code]
            }
            set f_$end [dict get $known $code]
        }
        if {[finite $f_lo] && [finite $f_hi] && [same $f_lo $f_start] && [same $f_hi $f_start]} {
            return [dict create code $hi fc $f_hi evaluations [dict size $known] clipped 1 flat 1]
        }
        if {$fnominal > $f_hi} {
            return [dict create code $hi fc $f_hi evaluations [dict size $known] clipped 1]
        }
        remember $lo $f_lo cache $fnominal
        remember $hi $f_hi cache $fnominal
        remember $guess $f_guess cache $fnominal
        set latest [list $lo $hi]
    } else {
        remember $guess $f_guess cache $fnominal
        set latest [list $start $guess]
    }

    # Outward moves until a code on each side of the nominal is known
    set moves 0
    while 1 {
        set codes [lsort -integer [dict keys $cache]]
        set below ""
        set above ""
        foreach code $codes {
            if {[dict get $cache $code] < $fnominal} {
                set below $code
            } elseif {$above eq ""} {
                set above $code
            }
        }
        if {$below ne "" && $above ne ""} {
            break
        }
        if {$below eq ""} {
            set edge [lindex $codes 0]
            if {$edge == $lo} {
                set f_lo [dict get $cache $lo]
                return [dict create code $lo fc $f_lo evaluations [dict size $cache] \
                    clipped [expr {$fnominal < $f_lo}]]
            }
            set limit $lo
            set outward -1
        } else {
            set edge [lindex $codes end]
            if {$edge == $hi} {
                return [dict create code $hi fc [dict get $cache $hi] \
                    evaluations [dict size $cache] clipped 1]
            }
            set limit $hi
            set outward 1
        }
        set target [interpolate $cache [lrange $latest end-1 end] $fnominal]
        if {$target eq "" || $moves >= 2} {
            set target $limit
        }
        set trial [expr {int(round($target))}]
        if {$outward * ($trial - $edge) < 1} {
            set trial [expr {$edge + $outward}]
        }
        if {$outward * ($trial - $limit) > 0} {
            set trial $limit
        }

        # A flat top below the nominal clips at the top code, as from the ends
        set f_trial [{*}$evaluate $trial]
        if {$outward > 0 && [finite $f_trial] && $f_trial < $fnominal
                && [same $f_trial [dict get $cache $edge]]} {
            set evaluations [expr {[dict size $cache] + 1}]
            if {$trial != $hi} {
                set f_trial [{*}$evaluate $hi]
                incr evaluations
            }
            return [dict create code $hi fc $f_trial evaluations $evaluations clipped 1]
        }
        remember $trial $f_trial cache $fnominal
        lappend latest $trial
        incr moves
    }
    return [narrow $evaluate $fnominal $cache $below $above $latest]
}

# Secant rounds on log fc inside a bracket, through the two latest codes,
# each code followed by its neighbour on the nominal's side. Near the top
# codes the cutoff bends over, so the local secant lands better than any
# curve through the ends. The DAC's taps are geometric, so the bracket is
# then often one code. Two rounds in a row that do not halve the bracket
# are followed by one bisection, so a poor guess cannot stall it. Every
# step keeps fc(below) < fnominal <= fc(above), so on a flat top the
# search moves below the top, to the rising part.
proc trim::narrow {evaluate fnominal cache below above latest} {
    set bisect 0
    set slow   0
    while {$above - $below > 1} {
        set width [expr {$above - $below}]
        if {$bisect} {
            set trials [list [expr {($below + $above) / 2}]]
            set bisect 0
        } else {
            set target [interpolate $cache [lrange $latest end-1 end] $fnominal]
            if {$target eq ""} {
                set target [expr {($below + $above) / 2.0}]
            }
            set target [expr {min(max($target, $below + 1.0), $above - 1.0)}]
            set trials [list [expr {int(round($target))}] neighbour]
        }
        foreach trial $trials {
            if {$trial eq "neighbour"} {
                set trial [expr {[lindex $latest end] == $below ? $below + 1 : $above - 1}]
            }
            if {$trial <= $below || $trial >= $above} {
                continue
            }
            if {[evaluate_code $evaluate $trial cache $fnominal] < $fnominal} {
                set below $trial
            } else {
                set above $trial
            }
            lappend latest $trial
        }
        if {2 * ($above - $below) > $width} {
            incr slow
        } else {
            set slow 0
        }
        if {$slow == 2} {
            set bisect 1
            set slow   0
        }
    }

    # Nearer neighbour, the lower code on a tie
    set f_below [dict get $cache $below]
    set f_above [dict get $cache $above]
    if {$f_above - $fnominal < $fnominal - $f_below} {
        set code $above
    } else {
        set code $below
    }
    set result [dict create code $code fc [dict get $cache $code] \
        evaluations [dict size $cache] clipped 0]
    set lowest [flat_top $cache $fnominal]
    if {$lowest ne ""} {
        dict set result flat_top $lowest
    }
    return $result
}

# ============================================================================
# Cutoff within a window
# ============================================================================

# Last fall through a level, for a sweep that covers only the stretch
# around the cutoff. The sweep must end at least 20 dB below the level, so
# that a dip of the passband ripple is never taken for the cutoff.
proc trim::crossing {freqs gains level} {
    check_sweep trim::crossing $freqs $gains
    if {![finite $level]} {
        error "trim::crossing: level '$level' is not a number"
    }
    if {[lindex $gains end] > $level - 20.0} {
        error "trim::crossing: the sweep ends at [lindex $gains end] dB, not in the stopband below $level dB"
    }
    set found {}
    set last [expr {[llength $freqs] - 1}]
    for {set i 0} {$i < $last} {incr i} {
        set g0 [lindex $gains $i]
        set g1 [lindex $gains [expr {$i + 1}]]
        if {$g0 >= $level && $g1 < $level} {
            set f0 [lindex $freqs $i]
            set f1 [lindex $freqs [expr {$i + 1}]]
            set t  [expr {($g0 - $level) / ($g0 - $g1)}]
            set found [expr {$f0 * exp($t * log($f1 / $f0))}]
        }
    }
    if {$found eq ""} {
        error "trim::crossing: the gain never falls through $level dB"
    }
    return $found
}

# ============================================================================
# Prototype passband
# ============================================================================

# Normalised elements of the pi ladder from a "key value" file; other keys
# are skipped.
proc trim::read_prototype {path} {
    if {![file readable $path]} {
        error "trim::read_prototype: cannot read $path"
    }
    set handle [open $path r]
    set lines [split [read $handle] \n]
    close $handle
    set elements [dict create]
    foreach line $lines {
        set fields [regexp -all -inline {\S+} [regsub {#.*$} $line ""]]
        lassign $fields key value
        if {$key ni {c1 l2 c2 c3 l4 c4 c5}} { continue }
        if {[llength $fields] != 2 || ![finite $value] || $value <= 0} {
            error "trim::read_prototype: $path gives '[string trim $line]' for $key"
        }
        if {[dict exists $elements $key]} {
            error "trim::read_prototype: $path gives $key twice"
        }
        dict set elements $key [expr {double($value)}]
    }
    foreach key {c1 l2 c2 c3 l4 c4 c5} {
        if {![dict exists $elements $key]} {
            error "trim::read_prototype: $path lacks $key"
        }
    }
    return $elements
}

# Gain of the doubly terminated ladder (1 ohm at both ends) at the
# normalised frequency w, in dB relative to its DC gain of one half. The
# node equations of V1, V3 and V5 are solved by Cramer's rule.
proc trim::prototype_db {elements w} {
    dict with elements {}
    set y2 [expr {$w * $c2 - 1.0 / ($w * $l2)}]
    set y4 [expr {$w * $c4 - 1.0 / ($w * $l4)}]

    # Admittance matrix, each entry {real imaginary}
    set a11 [list 1.0 [expr {$w * $c1 + $y2}]]
    set a12 [list 0.0 [expr {-$y2}]]
    set a22 [list 0.0 [expr {$w * $c3 + $y2 + $y4}]]
    set a23 [list 0.0 [expr {-$y4}]]
    set a33 [list 1.0 [expr {$w * $c5 + $y4}]]

    # V5 = det(A with the source column in place of column 3) / det(A)
    set determinant [csub [cmul $a11 [csub [cmul $a22 $a33] [cmul $a23 $a23]]] \
                          [cmul $a12 [cmul $a12 $a33]]]
    set numerator   [cmul $a12 $a23]
    lassign [cdiv $numerator $determinant] real imaginary
    return [expr {20.0 * log10(2.0 * hypot($real, $imaginary))}]
}

proc trim::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

proc trim::csub {a b} {
    list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]
}

proc trim::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set size [expr {$br * $br + $bi * $bi}]
    list [expr {($ar * $br + $ai * $bi) / $size}] [expr {($ai * $br - $ar * $bi) / $size}]
}

# Largest deviation of the measured passband from the prototype scaled to
# the measured cutoff, from 0.01 fc (or the sweep's first point) up to fc,
# both taken relative to their DC gain; and the ripple up to fc.
proc trim::passband {freqs gains fc elements} {
    check_sweep trim::passband $freqs $gains
    if {![finite $fc] || $fc <= 0} {
        error "trim::passband: cutoff '$fc' is not a positive number"
    }
    if {[lindex $freqs end] < $fc} {
        error "trim::passband: the sweep ends below the cutoff"
    }
    set dc [lindex $gains 0]
    set low [expr {max(0.01 * $fc, [lindex $freqs 0])}]
    set points [list [list $low [gain_at $freqs $gains $low]] [list $fc [gain_at $freqs $gains $fc]]]
    foreach f $freqs g $gains {
        if {$f > $low && $f < $fc} { lappend points [list $f $g] }
    }
    set deviation 0.0
    set passband {}
    foreach point $points {
        lassign $point f g
        set relative [expr {$g - $dc}]
        lappend passband $relative
        set difference [expr {abs($relative - [prototype_db $elements [expr {$f / $fc}]])}]
        set deviation [expr {max($deviation, $difference)}]
    }
    set ripple [expr {[tcl::mathfunc::max {*}$passband] - [tcl::mathfunc::min {*}$passband]}]
    return [dict create deviation_db $deviation ripple_fc_db $ripple]
}

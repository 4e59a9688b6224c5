# ============================================================================
# trim.test -- sweep reading, cutoff measurement and code search
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts trim.tcl]
set cases [file join $here cases]

# ============================================================================
# Synthetic responses
# ============================================================================

# Poles, zeros and gain of scipy.signal.ellip(5, 1, 55, 1, analog=True)
namespace eval elliptic {
    variable gain  0.011883730108381708
    variable zeros {1.58861046 2.38743332}
    variable poles {
        {-0.33528836  0.0}
        {-0.22928684  0.67822562}
        {-0.22928684 -0.67822562}
        {-0.06758452  0.99504559}
        {-0.06758452 -0.99504559}
    }
}

proc elliptic_db {w} {
    set magnitude $elliptic::gain
    foreach zero $elliptic::zeros {
        set magnitude [expr {$magnitude * abs($w - $zero) * abs($w + $zero)}]
    }
    foreach pole $elliptic::poles {
        lassign $pole real imaginary
        set magnitude [expr {$magnitude / hypot($real, $w - $imaginary)}]
    }
    return [expr {20.0 * log10($magnitude)}]
}

# Log-spaced sweep of the elliptic response with its edge at fc, plus offset
proc elliptic_sweep {fc offset {fstart 1e3} {fstop 2e7} {points 8001}} {
    set freqs {}
    set gains {}
    set ratio [expr {log($fstop / $fstart) / ($points - 1)}]
    for {set i 0} {$i < $points} {incr i} {
        set f [expr {$fstart * exp($i * $ratio)}]
        lappend freqs $f
        lappend gains [expr {[elliptic_db [expr {$f / $fc}]] + $offset}]
    }
    return [list $freqs $gains]
}

proc measured {sweep fnominal key digits} {
    lassign $sweep freqs gains
    set result [trim::measure $freqs $gains $fnominal]
    return [format %.${digits}f [dict get $result $key]]
}

# Hand-made sweeps whose every figure is exact. The -1 dB crossing lies
# midway in log frequency between 0.99 MHz and 1.01 MHz.
set crossing [expr {sqrt(0.99e6 * 1.01e6)}]

proc offset_gains {gains offset} {
    lmap gain $gains { expr {$gain + $offset} }
}

set plain_freqs {1e3  1e4  1e5  5e5  0.99e6 1.01e6 2e6   5e6   1.2e7}
set plain_gains {0.0  0.0  0.0  0.0  -0.5   -1.5   -30.0 -40.0 -60.0}

# ============================================================================
# trim::measure
# ============================================================================

test measure-1.1 {cutoff of an elliptic response 3% high} -body {
    measured [elliptic_sweep 1.03e6 0.0] 1e6 fc_err_pct 2
} -result 3.00

test measure-1.2 {cutoff of an elliptic response 3% low} -body {
    measured [elliptic_sweep 0.97e6 0.0] 1e6 fc_err_pct 2
} -result -3.00

test measure-1.3 {cutoff in Hz} -body {
    lassign [elliptic_sweep 1.03e6 0.0] freqs gains
    format %.1f [expr {[dict get [trim::measure $freqs $gains 1e6] fc] / 1e3}]
} -result 1030.0

test measure-1.4 {elliptic ripple up to 0.9 fc} -body {
    measured [elliptic_sweep 1e6 0.0] 1e6 ripple_db 3
} -result 1.000

test measure-1.5 {elliptic attenuation from 1.55 fc to 10 fc} -body {
    measured [elliptic_sweep 1e6 0.0] 1e6 atten_db 2
} -result 55.00

test measure-1.6 {cutoff is relative to a DC gain of +6 dB} -body {
    measured [elliptic_sweep 1.03e6 6.0] 1e6 fc_err_pct 2
} -result 3.00

test measure-1.7 {attenuation is relative to a DC gain of -6 dB} -body {
    measured [elliptic_sweep 1e6 -6.0] 1e6 atten_db 2
} -result 55.00

test measure-2.1 {crossing interpolated in log frequency} -body {
    set result [trim::measure $plain_freqs $plain_gains 1e6]
    expr {abs([dict get $result fc] / $crossing - 1.0) < 1e-12}
} -result 1

test measure-2.2 {crossing follows a DC offset of +6 dB} -body {
    set result [trim::measure $plain_freqs [offset_gains $plain_gains 6.0] 1e6]
    expr {abs([dict get $result fc] / $crossing - 1.0) < 1e-12}
} -result 1

test measure-2.3 {crossing follows a DC offset of -6 dB} -body {
    set result [trim::measure $plain_freqs [offset_gains $plain_gains -6.0] 1e6]
    expr {abs([dict get $result fc] / $crossing - 1.0) < 1e-12}
} -result 1

test measure-2.4 {error sign with the nominal below fc} -body {
    set result [trim::measure $plain_freqs $plain_gains 0.98e6]
    format %.6f [dict get $result fc_err_pct]
} -result [format %.6f [expr {100.0 * ($crossing / 0.98e6 - 1.0)}]]

test measure-2.5 {error sign with the nominal above fc} -body {
    set result [trim::measure $plain_freqs $plain_gains 1.02e6]
    format %.6f [dict get $result fc_err_pct]
} -result [format %.6f [expr {100.0 * ($crossing / 1.02e6 - 1.0)}]]

test measure-2.6 {the last crossing, not an earlier dip} -body {
    set freqs {1e3  1e5  2e5   3e5  5e5  0.99e6 1.01e6 2e6   1.2e7}
    set gains {0.0  0.0  -1.4  0.2  0.0  -0.5   -1.5   -30.0 -60.0}
    set result [trim::measure $freqs $gains 1e6]
    expr {abs([dict get $result fc] / $crossing - 1.0) < 1e-12}
} -result 1

# The dip and peak of the passband in both orders; the +0.9 dB point at
# 0.96 MHz lies beyond 0.9 fc and must not count.
set ripple_freqs {1e3 1e5 3e5 6e5 8.8e5 9.2e5 9.6e5 0.99e6 1.01e6 2e6 1.2e7}

test measure-3.1 {ripple with the dip first} -body {
    set gains {0.0 0.0 -0.6 0.4 0.0 0.0 0.9 -0.5 -1.5 -60.0 -60.0}
    format %.6f [dict get [trim::measure $ripple_freqs $gains 1e6] ripple_db]
} -result 1.000000

test measure-3.2 {ripple with the peak first} -body {
    set gains {0.0 0.0 0.4 -0.6 0.0 0.0 0.9 -0.5 -1.5 -60.0 -60.0}
    format %.6f [dict get [trim::measure $ripple_freqs $gains 1e6] ripple_db]
} -result 1.000000

# Stopband peaks of -50 dB and -45 dB in both orders; the -20 dB point at
# 1.4 MHz and the -10 dB points above 10 fc lie outside the window.
set stop_freqs {1e3 5e5 0.99e6 1.01e6 1.4e6 1.5e6 1.6e6 2e6 5e6 9.5e6 1.05e7 1.2e7 2e7}

test measure-4.1 {attenuation with the higher peak last} -body {
    set gains {0.0 0.0 -0.5 -1.5 -20.0 -70.0 -70.0 -50.0 -45.0 -70.0 -70.0 -10.0 -10.0}
    format %.6f [dict get [trim::measure $stop_freqs $gains 1e6] atten_db]
} -result 45.000000

test measure-4.2 {attenuation with the higher peak first} -body {
    set gains {0.0 0.0 -0.5 -1.5 -20.0 -70.0 -70.0 -45.0 -50.0 -70.0 -70.0 -10.0 -10.0}
    format %.6f [dict get [trim::measure $stop_freqs $gains 1e6] atten_db]
} -result 45.000000

test measure-5.1 {sweep that stops short of 10 fc} -body {
    lassign [elliptic_sweep 1e6 0.0 1e3 9e6] freqs gains
    trim::measure $freqs $gains 1e6
} -returnCodes error -match glob -result {*below 10 fc*}

test measure-5.2 {response that never falls 1 dB} -body {
    trim::measure {1e3 1e4 1e5 1e6 1e7} {0.0 -0.2 -0.5 -0.9 -0.8} 1e5
} -returnCodes error -match glob -result {*never falls 1 dB*}

test measure-5.3 {NaN gain} -body {
    trim::measure {1e3 1e4 1e5 1e6 1e7} {0.0 NaN -0.5 -10.0 -20.0} 1e5
} -returnCodes error -match glob -result {*not a pair of finite numbers*}

test measure-5.4 {unequal list lengths} -body {
    trim::measure {1e3 1e4 1e5} {0.0 -1.0} 1e4
} -returnCodes error -match glob -result {*3 frequencies but 2 gains*}

test measure-5.5 {falling frequency} -body {
    trim::measure {1e3 1e5 1e4 1e6 1e7} {0.0 -0.5 -0.5 -10.0 -20.0} 1e5
} -returnCodes error -match glob -result {*does not rise*}

# ============================================================================
# trim::read_sweep
# ============================================================================

# The RC sweep has its pole at 1 MHz: -1 dB at 1 MHz * sqrt(10^0.1 - 1).
set rc_x        [expr {sqrt(pow(10.0, 0.1) - 1.0)}]
set rc_fc       [expr {1e6 * $rc_x}]
set rc_ripple   [expr {10.0 * log10(1.0 + pow(0.9 * $rc_x, 2))}]
set rc_atten    [expr {10.0 * log10(1.0 + pow(1.55 * $rc_x, 2))}]

test read-1.1 {ngspice wrdata sweep} -body {
    lassign [trim::read_sweep [file join $cases sweep_rc.txt]] freqs gains
    list [llength $freqs] [lindex $freqs 0] [lindex $freqs end] [llength $gains]
} -result {501 1000.0 100000000.0 501}

test read-1.2 {wrdata sweep under a vector name header} -body {
    set plain [trim::read_sweep [file join $cases sweep_rc.txt]]
    set named [trim::read_sweep [file join $cases sweep_rc_named.txt]]
    expr {$plain eq $named}
} -result 1

test read-1.3 {RC cutoff from the ngspice sweep} -body {
    lassign [trim::read_sweep [file join $cases sweep_rc.txt]] freqs gains
    set result [trim::measure $freqs $gains $rc_fc]
    expr {abs([dict get $result fc_err_pct]) < 0.01}
} -result 1

test read-1.4 {RC ripple and attenuation from the ngspice sweep} -body {
    lassign [trim::read_sweep [file join $cases sweep_rc.txt]] freqs gains
    set result [trim::measure $freqs $gains 1e6]
    list [format %.3f [dict get $result ripple_db]] [format %.3f [dict get $result atten_db]]
} -result [list [format %.3f $rc_ripple] [format %.3f $rc_atten]]

test read-2.1 {missing file} -body {
    trim::read_sweep [file join $cases sweep_absent.txt]
} -returnCodes error -match glob -result {*cannot read*sweep_absent.txt}

test read-2.2 {fewer than 20 points} -body {
    trim::read_sweep [file join $cases sweep_short.txt]
} -returnCodes error -match glob -result {*19 points, fewer than 20}

test read-2.3 {garbled field} -body {
    trim::read_sweep [file join $cases sweep_garbled.txt]
} -returnCodes error -match glob -result {*line 10 is not numeric*}

test read-2.4 {NaN field} -body {
    trim::read_sweep [file join $cases sweep_nan.txt]
} -returnCodes error -match glob -result {*line 8 is not numeric*}

test read-2.5 {frequencies out of order} -body {
    trim::read_sweep [file join $cases sweep_unsorted.txt]
} -returnCodes error -match glob -result {*line 13: frequency * does not rise*}

test read-2.6 {repeated frequency} -body {
    trim::read_sweep [file join $cases sweep_repeated.txt]
} -returnCodes error -match glob -result {*line 13: frequency * does not rise*}

test read-2.7 {complex vector written as three columns} -body {
    trim::read_sweep [file join $cases sweep_complex.txt]
} -returnCodes error -match glob -result {*line 1 has 3 fields*}

# ============================================================================
# trim::search
# ============================================================================

# Cutoff f0 * step^code, like the geometric taps of the DAC
proc geometric {f0 step code} {
    expr {$f0 * pow($step, $code)}
}

proc linear {f0 slope code} {
    expr {$f0 + $slope * $code}
}

proc counted {prefix code} {
    lappend ::calls $code
    {*}$prefix $code
}

proc glitch {bad value prefix code} {
    if {$code == $bad} { return $value }
    {*}$prefix $code
}

proc nearest_code {prefix fnominal lo hi} {
    set best $lo
    for {set code $lo} {$code <= $hi} {incr code} {
        set error [expr {abs([{*}$prefix $code] - $fnominal)}]
        if {$error < abs([{*}$prefix $best] - $fnominal)} { set best $code }
    }
    return $best
}

set dac {geometric 0.8e6 1.03}

test search-1.1 {upper neighbour nearer} -body {
    dict get [trim::search $dac 1e6 0 63] code
} -result 8

test search-1.2 {lower neighbour nearer} -body {
    dict get [trim::search $dac 0.99e6 0 63] code
} -result 7

test search-1.3 {the nearest code over a range of nominals} -body {
    set misses {}
    foreach fnominal {0.81e6 0.95e6 1.0e6 1.2e6 2.0e6 3.3e6 5.0e6} {
        set found [dict get [trim::search $dac $fnominal 0 63] code]
        set best  [nearest_code $dac $fnominal 0 63]
        if {$found != $best} { lappend misses "$fnominal: $found not $best" }
    }
    set misses
} -result {}

test search-1.4 {the cutoff of the chosen code} -body {
    set result [trim::search $dac 1e6 0 63]
    expr {[dict get $result fc] == [geometric 0.8e6 1.03 8]}
} -result 1

test search-1.5 {lower code on an exact tie} -body {
    dict get [trim::search {linear 1e6 1e4} 1.075e6 0 63] code
} -result 7

test search-1.6 {evaluations counted once per code} -body {
    set ::calls {}
    set result [trim::search [list counted $dac] 1e6 0 63]
    list [dict get $result evaluations] [llength $::calls] \
        [llength [lsort -unique $::calls]]
} -result {4 4 4}

test search-1.8 {geometric taps: the ends, the guess and its neighbour} -body {
    set ::calls {}
    trim::search [list counted $dac] 1e6 0 63
    set ::calls
} -result {0 63 8 7}

test search-1.9 {guess far off: bisection finds the nearest code} -body {
    set response {linear 0.5e6 1e3}
    set result [trim::search [list glitch 63 5e6 $response] 0.53e6 0 63]
    list [dict get $result code] [expr {[dict get $result evaluations] > 4}]
} -result {30 1}

proc power {f0 scale exponent code} {
    expr {$f0 * pow(1.0 + $code / $scale, $exponent)}
}

test search-1.10 {cutoff concave in log against the code: eight evaluations at most} -body {
    set misses {}
    foreach fnominal {0.9e6 1.0e6 1.2e6 1.5e6} {
        set ::calls {}
        set response {power 0.6e6 10.0 0.5}
        set result [trim::search [list counted $response] $fnominal 0 63]
        set best [nearest_code $response $fnominal 0 63]
        if {[dict get $result code] != $best || [llength $::calls] > 8} {
            lappend misses "$fnominal: code [dict get $result code] not $best or [llength $::calls] calls"
        }
    }
    set misses
} -result {}

# Cutoff that rises geometrically and bends over at the top codes
set bent {0 524893 16 722860 29 996612 36 1207845 63 1614920}

proc from_bent {code} {
    set keys [lsort -integer [dict keys $::bent]]
    foreach low [lrange $keys 0 end-1] high [lrange $keys 1 end] {
        if {$code >= $low && $code <= $high} {
            set f_low  [dict get $::bent $low]
            set f_high [dict get $::bent $high]
            return [expr {$f_low * pow(double($f_high) / $f_low, double($code - $low) / ($high - $low))}]
        }
    }
}

test search-1.11 {bent top: the local secant brackets the code in six evaluations} -body {
    set ::calls {}
    set result [trim::search {counted from_bent} 1e6 0 63]
    list [dict get $result code] $::calls
} -result {29 {0 63 36 35 29 30}}

test interpolate-1.1 {two codes: the log-linear point} -body {
    set cache [dict create 0 1e6 10 2e6]
    format %.6f [trim::interpolate $cache {0 10} [expr {sqrt(2.0) * 1e6}]]
} -result 5.000000

test interpolate-1.2 {three codes, the code quadratic in log fc} -body {
    set cache [dict create 0 [expr {exp(0.0)}] 1 [expr {exp(1.0)}] 4 [expr {exp(2.0)}]]
    format %.6f [trim::interpolate $cache {0 1 4} [expr {exp(1.5)}]]
} -result 2.250000

test interpolate-1.3 {two codes with one cutoff: no point} -body {
    trim::interpolate [dict create 4 1e6 5 1e6] {4 5} 1.1e6
} -result {}

test search-1.7 {range of one code} -body {
    set result [trim::search $dac 1e6 5 5]
    list [dict get $result code] [dict get $result clipped]
} -result {5 1}

test search-2.1 {nominal below the range} -body {
    set result [trim::search $dac 0.5e6 0 63]
    list [dict get $result code] [dict get $result clipped]
} -result {0 1}

test search-2.2 {nominal above the range} -body {
    set result [trim::search $dac 10e6 0 63]
    list [dict get $result code] [dict get $result clipped]
} -result {63 1}

test search-2.3 {nominal exactly at the lowest code} -body {
    set result [trim::search $dac 0.8e6 0 63]
    list [dict get $result code] [dict get $result clipped]
} -result {0 0}

test search-2.4 {nominal inside the range} -body {
    dict get [trim::search $dac 1e6 0 63] clipped
} -result 0

test search-3.1 {cutoff falling with the code} -body {
    trim::search {geometric 5e6 0.97} 1e6 0 63
} -returnCodes error -match glob -result {*does not rise with the code*}

test search-3.2 {glitch at the first guess} -body {
    trim::search [list glitch 8 10e6 $dac] 1e6 0 63
} -returnCodes error -match glob -result {*does not rise with the code*code 8*}

test search-3.3 {flat response between two codes} -body {
    trim::search [list glitch 7 [geometric 0.8e6 1.03 8] $dac] 1e6 0 63
} -returnCodes error -match glob -result {*does not rise with the code*}

test search-3.5 {response flat over the whole range} -body {
    set result [trim::search {linear 0.36e6 0} 1e6 0 63]
    list [dict get $result code] [dict get $result clipped] [dict get $result flat] \
        [dict get $result evaluations]
} -result {63 1 1 3}

test search-3.7 {ends a hair apart count as flat, a tenth of a step does not} -body {
    set flat [dict get [trim::search {linear 0.36e6 0.5} 1e6 0 63] flat]
    set rising [dict exists [trim::search {linear 0.36e6 20} 1e6 0 63] flat]
    list $flat $rising
} -result {1 0}

test search-3.6 {equal ends with a dip between them} -body {
    trim::search [list glitch 31 0.2e6 {linear 0.36e6 0}] 1e6 0 63
} -returnCodes error -match glob -result {*does not rise with the code*code 31*}

test search-3.4 {evaluation that returns no number} -body {
    trim::search {glitch 8 nan {geometric 0.8e6 1.03}} 1e6 0 63
} -returnCodes error -match glob -result {*code 8 gave the cutoff 'nan'*}

test search-3.5 {reversed code range} -body {
    trim::search $dac 1e6 63 0
} -returnCodes error -match glob -result {*not an ordered pair*}

# ============================================================================
# trim::search, a flat top
# ============================================================================

# Cutoff of each code from a "code cutoff" table, # lines being comments
proc read_codes {path} {
    set handle [open $path r]
    set table [dict create]
    foreach line [split [read $handle] \n] {
        if {[string trim $line] eq "" || [string index [string trim $line] 0] eq "#"} { continue }
        lassign $line code fc
        dict set table $code $fc
    }
    close $handle
    return $table
}

set flat_top [read_codes [file join $cases codes_flat_top.txt]]

proc from_table {table code} {
    dict get $table $code
}

# The flat top of the table turned by a fraction from code 24 to code 63
proc tilted {table tilt code} {
    set fc [dict get $table $code]
    if {$code > 24} { set fc [expr {$fc * (1.0 + $tilt * ($code - 24) / 39.0)}] }
    return $fc
}

# The table falling 1% a code above code 40
proc falling_top {table code} {
    set fc [dict get $table $code]
    if {$code > 40} { set fc [expr {$fc * (1.0 - 0.01 * ($code - 40))}] }
    return $fc
}

test search-4.1 {flat top above nominal: nearest code on the rising part} -body {
    set result [trim::search [list from_table $flat_top] 1e6 0 63]
    list [dict get $result code] [dict get $result clipped] [dict get $result flat_top] \
        [expr {[dict get $result fc] == [dict get $flat_top 10]}]
} -result {10 0 28 1}

test search-4.2 {flat top: the nearest code over a range of nominals} -body {
    set misses {}
    foreach fnominal {0.76e6 0.9e6 1.0e6 1.2e6 1.3e6 1.385e6 1.3875e6 1.3879e6} {
        set found [dict get [trim::search [list from_table $flat_top] $fnominal 0 63] code]
        set best  [nearest_code [list from_table $flat_top] $fnominal 0 63]
        if {$found != $best} { lappend misses "$fnominal: $found not $best" }
    }
    set misses
} -result {}

test search-4.3 {flat top falling by 0.005% to the top code} -body {
    dict get [trim::search [list tilted $flat_top -5e-5] 1e6 0 63] code
} -result 10

test search-4.4 {flat top rising by 0.005% to the top code} -body {
    dict get [trim::search [list tilted $flat_top 5e-5] 1e6 0 63] code
} -result 10

test search-4.5 {top falling by 0.1% is not flat} -body {
    trim::search [list tilted $flat_top -1e-3] 1e6 0 63
} -returnCodes error -match glob -result {*does not rise with the code*code 63*}

test search-4.6 {top that falls 1% a code above code 40} -body {
    trim::search [list falling_top $flat_top] 1e6 0 63
} -returnCodes error -match glob -result {*does not rise with the code*}

test search-4.7 {flat top below nominal: top code, clipped} -body {
    set result [trim::search [list from_table $flat_top] 2e6 0 63]
    list [dict get $result code] [dict get $result clipped] [dict exists $result flat]
} -result {63 1 0}

test search-4.8 {rising response: no flat top reported} -body {
    dict exists [trim::search $dac 1e6 0 63] flat_top
} -result 0

test search-4.9 {flat top case equals what its generator writes} -body {
    set folder [makeDirectory codes_case]
    exec [info nameofexecutable] [file join $cases codes_flat_top.tcl] $folder
    set handle [open [file join $cases codes_flat_top.txt]]
    set committed [read $handle]
    close $handle
    set handle [open [file join $folder codes_flat_top.txt]]
    set written [read $handle]
    close $handle
    expr {$committed eq $written}
} -cleanup {
    removeDirectory codes_case
} -result 1

# ============================================================================
# trim::search from a start code
# ============================================================================

test start-1.1 {geometric taps: the start, the prediction and its neighbour} -body {
    set ::calls {}
    set result [trim::search [list counted $dac] 1e6 0 63 32 1.03]
    list [dict get $result code] $::calls [dict get $result evaluations]
} -result {8 {32 8 7} 3}

test start-1.2 {the nearest code over a range of nominals} -body {
    set misses {}
    foreach fnominal {0.81e6 0.95e6 1.0e6 1.2e6 2.0e6 3.3e6 5.0e6} {
        set found [dict get [trim::search $dac $fnominal 0 63 32 1.03] code]
        set best  [nearest_code $dac $fnominal 0 63]
        if {$found != $best} { lappend misses "$fnominal: $found not $best" }
    }
    set misses
} -result {}

test start-1.3 {step a third of the true one: the range end after two moves} -body {
    set misses {}
    foreach fnominal {0.85e6 1.0e6 3.0e6 4.5e6} {
        set ::calls {}
        set result [trim::search [list counted $dac] $fnominal 0 63 32 1.01]
        set best [nearest_code $dac $fnominal 0 63]
        if {[dict get $result code] != $best || [llength $::calls] > 9} {
            lappend misses "$fnominal: code [dict get $result code] not $best, [llength $::calls] calls"
        }
    }
    set misses
} -result {}

test start-1.4 {cutoff concave in log against the code} -body {
    set misses {}
    foreach fnominal {0.7e6 0.9e6 1.0e6 1.2e6 1.5e6} {
        set response {power 0.6e6 10.0 0.5}
        set result [trim::search $response $fnominal 0 63 32 1.03]
        set best [nearest_code $response $fnominal 0 63]
        if {[dict get $result code] != $best} {
            lappend misses "$fnominal: code [dict get $result code] not $best"
        }
    }
    set misses
} -result {}

test start-1.5 {bent top: three evaluations} -body {
    set ::calls {}
    set result [trim::search {counted from_bent} 1e6 0 63 32 1.03]
    list [dict get $result code] [llength $::calls]
} -result {29 3}

test start-1.6 {flat top above nominal: nearest code on the rising part} -body {
    set misses {}
    foreach fnominal {0.76e6 0.9e6 1.0e6 1.2e6 1.3e6 1.385e6 1.3875e6 1.3879e6} {
        set found [dict get [trim::search [list from_table $flat_top] $fnominal 0 63 32 1.03] code]
        set best  [nearest_code [list from_table $flat_top] $fnominal 0 63]
        if {$found != $best} { lappend misses "$fnominal: $found not $best" }
    }
    set misses
} -result {}

test start-2.1 {nominal below the range} -body {
    set result [trim::search $dac 0.5e6 0 63 32 1.03]
    list [dict get $result code] [dict get $result clipped]
} -result {0 1}

test start-2.2 {nominal above the range} -body {
    set result [trim::search $dac 10e6 0 63 32 1.03]
    list [dict get $result code] [dict get $result clipped]
} -result {63 1}

test start-2.3 {nominal exactly at the lowest code} -body {
    set result [trim::search $dac 0.8e6 0 63 32 1.03]
    list [dict get $result code] [dict get $result clipped]
} -result {0 0}

test start-2.4 {flat top below nominal: top code, clipped} -body {
    set result [trim::search [list from_table $flat_top] 2e6 0 63 32 1.03]
    list [dict get $result code] [dict get $result clipped] [dict exists $result flat]
} -result {63 1 0}

test start-2.5 {flat top below nominal, started below the top} -body {
    set ::calls {}
    set result [trim::search [list counted [list from_table $flat_top]] 2e6 0 63 10 1.03]
    list [dict get $result code] [dict get $result clipped] $::calls
} -result {63 1 {10 33 59 63}}

test start-3.1 {response flat over the whole range: three evaluations} -body {
    set ::calls {}
    set result [trim::search {counted {linear 0.36e6 0}} 1e6 0 63 32 1.03]
    list [dict get $result code] [dict get $result flat] [dict get $result evaluations] $::calls
} -result {63 1 3 {32 63 0}}

test start-3.2 {cutoff falling with the code} -body {
    trim::search {geometric 5e6 0.97} 1e6 0 63 32 1.03
} -returnCodes error -match glob -result {*does not rise with the code*}

test start-3.3 {start outside the range} -body {
    trim::search $dac 1e6 0 63 64 1.03
} -returnCodes error -match glob -result {*start code '64'*}

test start-3.4 {step that is not a rise} -body {
    trim::search $dac 1e6 0 63 32 0.97
} -returnCodes error -match glob -result {*step '0.97'*}

# ============================================================================
# trim::crossing
# ============================================================================

# Whole span from 10 kHz to 60 MHz at 250 points a decade, and the part
# of it from fc/6 to 3 fc, as the bench's window sweeps take it
proc elliptic_whole {fc offset} {
    elliptic_sweep $fc $offset 1e4 6e7 [expr {int(round(250.0 * log10(6000.0))) + 1}]
}

proc elliptic_window {fc offset} {
    lassign [elliptic_whole $fc $offset] freqs gains
    set first [lsearch -real -bisect $freqs [expr {$fc / 6.0}]]
    set last  [lsearch -real -bisect $freqs [expr {$fc * 3.0}]]
    list [lrange $freqs $first $last] [lrange $gains $first $last]
}

test crossing-1.1 {window on the grid of the whole span gives its cutoff} -body {
    lassign [elliptic_whole 1.03e6 0.0] freqs gains
    set whole [dict get [trim::measure $freqs $gains 1e6] fc]
    set level [expr {[lindex $gains 0] - 1.0}]
    lassign [elliptic_window 1.03e6 0.0] freqs gains
    expr {abs([trim::crossing $freqs $gains $level] / $whole - 1.0) < 1e-12}
} -result 1

test crossing-1.2 {level follows the reference given} -body {
    lassign [elliptic_window 1.0e6 0.0] freqs gains
    set plain [trim::crossing $freqs $gains -1.0]
    lassign [elliptic_window 1.0e6 -3.0] freqs gains
    expr {abs([trim::crossing $freqs $gains -4.0] / $plain - 1.0) < 1e-12}
} -result 1

test crossing-1.3 {the last fall, past a ripple dip below the level} -body {
    trim::crossing {1e5 2e5 4e5 8e5 1e6 2e6 4e6} {0.0 -1.5 0.0 0.0 -2.0 -30.0 -40.0} -1.0
} -result [expr {8e5 * exp(0.5 * log(1e6 / 8e5))}]

test crossing-2.1 {window that ends in the passband} -body {
    lassign [elliptic_sweep 1.0e6 0.0 1e5 1.05e6 200] freqs gains
    trim::crossing $freqs $gains -1.0
} -returnCodes error -match glob -result {trim::crossing: the sweep ends at * dB, not in the stopband below -1.0 dB}

test crossing-2.2 {level that is not a number} -body {
    lassign [elliptic_window 1.0e6 0.0] freqs gains
    trim::crossing $freqs $gains low
} -returnCodes error -result {trim::crossing: level 'low' is not a number}

test crossing-2.3 {NaN gain} -body {
    trim::crossing {1e5 1e6 1e7} {0.0 NaN -60.0} -1.0
} -returnCodes error -match glob -result {trim::crossing:*}

# ============================================================================
# trim::read_prototype and trim::prototype_db
# ============================================================================

set ladder_data [file join $here .. design ladder.dat]

test prototype-1.1 {elements of the ladder data} -body {
    dict keys [trim::read_prototype $ladder_data]
} -result {c1 l2 c2 c3 l4 c4 c5}

test prototype-1.2 {ladder against the elliptic poles and zeros, 0.01 to 10 fc} -body {
    set elements [trim::read_prototype $ladder_data]
    set worst 0.0
    foreach w {0.01 0.1 0.3 0.5 0.7 0.9 0.95 1.0 1.2 1.5 2.0 3.0 10.0} {
        set difference [expr {abs([trim::prototype_db $elements $w] - [elliptic_db $w])}]
        set worst [expr {max($worst, $difference)}]
    }
    expr {$worst < 0.02}
} -result 1

test prototype-1.3 {passband edge at -1 dB} -body {
    format %.2f [trim::prototype_db [trim::read_prototype $ladder_data] 1.0]
} -result -1.00

test prototype-2.1 {element left out} -body {
    trim::read_prototype [file join $cases prototype_missing.dat]
} -returnCodes error -match glob -result {trim::read_prototype: * lacks l4}

test prototype-2.2 {element given twice} -body {
    trim::read_prototype [file join $cases prototype_twice.dat]
} -returnCodes error -match glob -result {trim::read_prototype: * gives c3 twice}

test prototype-2.3 {word for a value} -body {
    trim::read_prototype [file join $cases prototype_garbled.dat]
} -returnCodes error -match glob -result {trim::read_prototype: * gives 'c2 small' for c2}

test prototype-2.4 {file that does not exist} -body {
    trim::read_prototype [file join $cases no_such.dat]
} -returnCodes error -match glob -result {trim::read_prototype: cannot read *}

# ============================================================================
# trim::passband
# ============================================================================

proc passband_of {sweep fc key} {
    lassign $sweep freqs gains
    set elements [trim::read_prototype $::ladder_data]
    format %.2f [dict get [trim::passband $freqs $gains $fc $elements] $key]
}

test passband-1.1 {elliptic response: no deviation} -body {
    passband_of [elliptic_sweep 1.0e6 0.0 1e4 6e7 1891] 1.0e6 deviation_db
} -result 0.00

test passband-1.2 {elliptic response: ripple up to fc within 0.015 dB of 1 dB} -body {
    expr {abs([passband_of [elliptic_sweep 1.0e6 0.0 1e4 6e7 1891] 1.0e6 ripple_fc_db] - 1.0) < 0.015}
} -result 1

test passband-1.3 {DC offset leaves the deviation} -body {
    passband_of [elliptic_sweep 1.0e6 -6.0 1e4 6e7 1891] 1.0e6 deviation_db
} -result 0.00

test passband-1.4 {bump of 0.5 dB at 0.95 fc} -body {
    lassign [elliptic_sweep 1.0e6 0.0 1e4 6e7 1891] freqs gains
    set bumped [lmap f $freqs g $gains {
        expr {abs($f / 0.95e6 - 1.0) < 0.002 ? $g + 0.5 : $g}
    }]
    passband_of [list $freqs $bumped] 1.0e6 deviation_db
} -result 0.50

test passband-1.5 {cutoff read 1% high: the scaled prototype no longer fits} -body {
    expr {[passband_of [elliptic_sweep 1.0e6 0.0 1e4 6e7 1891] 1.01e6 deviation_db] > 0.1}
} -result 1

test passband-2.1 {sweep that ends below the cutoff} -body {
    passband_of [elliptic_sweep 1.0e6 0.0 1e4 9e5 1000] 1.0e6 deviation_db
} -returnCodes error -result {trim::passband: the sweep ends below the cutoff}

test passband-2.2 {cutoff that is not a number} -body {
    passband_of [elliptic_sweep 1.0e6 0.0 1e4 6e7 1891] none deviation_db
} -returnCodes error -result {trim::passband: cutoff 'none' is not a positive number}

cleanupTests

#!/usr/bin/env tclsh
# ============================================================================
# dac.tcl -- writes the trim DAC schematic cells/dac.sch
# ============================================================================
#
# Usage: tclsh cells/dac.tcl [OUTPUT]

# ----------------------------------------------------------------------------
# String and device constants
# ----------------------------------------------------------------------------

set vs_offset     0.10
set vs_low        0.21
set vs_high       0.80
set codes         64
set bits          6
set string_amps   10e-6
set rppd_width    2e-6
set rppd_sheet    260.0
set rppd_heads    70e-6
set switch_width  1e-6
set switch_length 0.5e-6

# ----------------------------------------------------------------------------
# Writers
# ----------------------------------------------------------------------------

set lines  {}
set labels 0

proc emit {text} {
    lappend ::lines $text
}

proc micro {value} {
    return [format %.4gu [expr {$value * 1e6}]]
}

proc label {x y net side} {
    incr ::labels
    set flip [expr {$side eq "right" ? 1 : 0}]
    emit "C {lab_pin.sym} $x $y 0 $flip {name=l$::labels lab=$net}"
}

proc note {x y size text} {
    emit "T {$text} $x $y 0 0 $size $size {}"
}

proc mos {type name x y drain gate source body width length} {
    set w  [micro $width]
    set l  [micro $length]
    set ad [format %.4gp [expr {$width * 0.34e-6 * 1e12}]]
    set pd [micro [expr {2 * ($width + 0.34e-6)}]]
    emit "C {sg13g2_pr/sg13_hv_$type.sym} $x $y 0 0 {name=$name l=$l w=$w ng=1 m=1 model=sg13_hv_$type spiceprefix=X\nad=$ad as=$ad pd=$pd ps=$pd\nformat=\"@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng ad=@ad as=@as pd=@pd ps=@ps m=@m\"}"
    if {$type eq "nmos"} {
        label [expr {$x + 20}] [expr {$y - 30}] $drain  right
        label [expr {$x + 20}] [expr {$y + 30}] $source right
    } else {
        label [expr {$x + 20}] [expr {$y - 30}] $source right
        label [expr {$x + 20}] [expr {$y + 30}] $drain  right
    }
    label [expr {$x - 20}] $y $gate left
    label [expr {$x + 20}] $y $body right
}

proc rppd {name x y plus minus ohms} {
    set width $::rppd_width
    set length [expr {($ohms - $::rppd_heads / $width) * ($width + 6e-9) / $::rppd_sheet}]
    emit "C {sg13g2_pr/rppd.sym} $x $y 0 0 {name=$name w=[micro $width] l=[micro $length] model=rppd body=VSS spiceprefix=X b=0 m=1}"
    label $x [expr {$y - 30}] $plus  right
    label $x [expr {$y + 30}] $minus right
}

# Geometric in Vs - 0.1 V, since gm follows Vs plus the replica's own
# overdrive less the threshold shift, about -0.1 V in all
proc tap_volts {code} {
    set ratio [expr {($::vs_high - $::vs_offset) / ($::vs_low - $::vs_offset)}]
    return [expr {$::vs_offset + ($::vs_low - $::vs_offset) * pow($ratio, double($code) / ($::codes - 1))}]
}

# ----------------------------------------------------------------------------
# Header and ports
# ----------------------------------------------------------------------------

emit "v {xschem version=3.4.5 file_version=1.2}"
emit "G {}"
emit "K {}"
emit "V {}"
emit "S {}"
emit "E {}"
note 0 -1200 0.5 "dac -- written by cells/dac.tcl; edit the script, not this schematic"
note 0 -1150 0.25 "One rppd string floats on AGND and carries the mirrored bias current.\nTap k sits Vs(k) = 0.1 V + 0.11 V * (0.70 / 0.11)^(k / 63) above (PTAP) or below (NTAP) AGND,\nso each code moves Vs - 0.1 V, and so gm, by 3.0%, and the tap voltages do not depend on VDD."

set ports {TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 AGND VSP VSN NB PB VDD VSS}
set y -1000
set index 0
foreach port $ports {
    incr index
    emit "C {iopin.sym} 40 $y 0 0 {name=p$index lab=$port}"
    incr y 30
}

# ----------------------------------------------------------------------------
# Complements of the trim bits
# ----------------------------------------------------------------------------

note 300 -1030 0.25 "hv inverters, L = 0.5 um; they only drive switch gates"
for {set bit 0} {$bit < $bits} {incr bit} {
    set x [expr {300 + 160 * $bit}]
    mos pmos MINVP$bit $x -940 TRIM${bit}_N TRIM$bit VDD VDD 2e-6 0.5e-6
    mos nmos MINVN$bit $x -840 TRIM${bit}_N TRIM$bit VSS VSS 1e-6 0.5e-6
}

# ----------------------------------------------------------------------------
# String current
# ----------------------------------------------------------------------------

note 1400 -1130 0.25 "The string ends reach 0.8 V from AGND, so the mirrors feeding it run from local\ndiodes 8 times wider than the bias references: 0.25 V of overdrive, not 0.7 V.\nEach local diode takes one 10 uA unit from the opposite bias line."
mos nmos MUNITN   1400 -1040 SOURCE_GATE NB VSS VSS 2e-6 4e-6
mos pmos MDIODEP  1560 -1040 SOURCE_GATE SOURCE_GATE VDD VDD 48e-6 4e-6
mos pmos MSOURCE  1720 -1040 PTAP[expr {$codes - 1}] SOURCE_GATE VDD VDD 48e-6 4e-6
mos pmos MUNITP   1400 -880 SINK_GATE PB VDD VDD 6e-6 4e-6
mos nmos MDIODEN  1560 -880 SINK_GATE SINK_GATE VSS VSS 16e-6 4e-6
mos nmos MSINK    1720 -880 NTAP[expr {$codes - 1}] SINK_GATE VSS VSS 16e-6 4e-6

# ----------------------------------------------------------------------------
# Resistor string
# ----------------------------------------------------------------------------

note 0 -650 0.25 "rppd W = 2 um; lengths set each segment to (Vs(k) - Vs(k - 1)) / 10 uA,\nheads included; the first segment holds 0.21 V"
for {set code 0} {$code < $codes} {incr code} {
    set volts [tap_volts $code]
    if {$code == 0} {
        set step $volts
        set upper_minus AGND
        set lower_plus  AGND
    } else {
        set step [expr {$volts - [tap_volts [expr {$code - 1}]]}]
        set upper_minus PTAP[expr {$code - 1}]
        set lower_plus  NTAP[expr {$code - 1}]
    }
    set ohms [expr {$step / $string_amps}]
    set x [expr {100 * ($code % 16)}]
    set y [expr {-550 + 120 * ($code / 16)}]
    rppd RP$code $x $y PTAP$code $upper_minus $ohms
    rppd RN$code $x [expr {$y + 500}] $lower_plus NTAP$code $ohms
}

# ----------------------------------------------------------------------------
# Switch trees
# ----------------------------------------------------------------------------

note 0 500 0.25 "Binary trees, TRIM0 at the taps and TRIM5 at the outputs.\npMOS passes the upper taps and nMOS the lower, each with at least 1.6 V\nof gate drive at 3.0 V; W/L = 1/0.5 um, since the outputs drive only gates."
set y 600
for {set level 0} {$level < $bits} {incr level} {
    set inputs [expr {$codes >> $level}]
    for {set node 0} {$node < $inputs} {incr node} {
        if {$level == 0} {
            set upper_in PTAP$node
            set lower_in NTAP$node
        } else {
            set upper_in PSEL${level}_$node
            set lower_in NSEL${level}_$node
        }
        if {$level == $bits - 1} {
            set upper_out VSP
            set lower_out VSN
        } else {
            set upper_out PSEL[expr {$level + 1}]_[expr {$node / 2}]
            set lower_out NSEL[expr {$level + 1}]_[expr {$node / 2}]
        }
        if {$node % 2} {
            set upper_gate TRIM${level}_N
            set lower_gate TRIM$level
        } else {
            set upper_gate TRIM$level
            set lower_gate TRIM${level}_N
        }
        set x [expr {160 * ($node % 16)}]
        set row [expr {$y + 120 * ($node / 16)}]
        mos pmos MP${level}_$node $x $row $upper_out $upper_gate $upper_in VDD \
            $switch_width $switch_length
        mos nmos MN${level}_$node $x [expr {$row + 1400}] $lower_in $lower_gate $lower_out VSS \
            $switch_width $switch_length
    }
    incr y [expr {120 * (($inputs + 15) / 16)}]
}

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

set target [file join [file dirname [info script]] dac.sch]
if {[llength $argv] > 0} {
    set target [lindex $argv 0]
}
set handle [open $target w]
puts $handle [join $lines \n]
close $handle

# ============================================================================
# volgmlp_core.tcl -- Magic layout of the drawn filter core
# ============================================================================
#
# Run in batch from the project's root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/volgmlp_core.tcl

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts spice.tcl]

set build_mag [file join $root build layout]
set build_gds [file join $root build gds]
file mkdir $build_mag $build_gds
cd $build_mag
units microns
snap internal

# ============================================================================
# Design read from the schematics
# ============================================================================

set sources [list [file join $root netlist ladder.param]]
foreach leaf {gm_cell cmfb cap_bank cap_bridge} {
    lappend sources [file join $root build xschem $leaf.spice]
}
lappend sources [file join $root netlist volgmlp_core.spice]
set library [spice::load $sources]
set core    [dict get $library subckts volgmlp_core_cells]
set ports   [dict get $core ports]

set by_path [dict create]
foreach device [spice::flatten $library volgmlp_core_cells {isolbox}] {
    dict set by_path [dict get $device path] $device
}

proc device {path} {
    global by_path
    if {![dict exists $by_path $path]} {
        error "volgmlp_core.tcl: the schematic has no device $path"
    }
    return [dict get $by_path $path]
}

# Size in microns on the 10 nm grid
proc um {value} {
    expr {round($value * 1e8) / 100.0}
}

proc size {path key} {
    um [dict get [device $path] params $key]
}

# ----------------------------------------------------------------------------
# Transconductance elements and their pairs
# ----------------------------------------------------------------------------

# One element: name, prefix of its devices, input, output
proc element {name prefix in out} {
    set sizes {}
    foreach device {XM1 XM2 XM3 XM4} {
        lappend sizes [size $prefix$device w] [size $prefix$device l]
    }
    lappend sizes [size ${prefix}XCBAL1 w] [size ${prefix}XCBAL2 w]
    dict create name $name prefix $prefix in $in out $out sizes $sizes
}

set pairs [dict create]
foreach instance [dict get $core elements] {
    lassign $instance words
    set name  [string tolower [lindex $words 0]]
    set model [string tolower [lindex $words end]]
    switch -- $model {
        gm_cell {
            if {![regexp {^(.*)_([pn])$} $name -> key side]} {
                error "volgmlp_core.tcl: $name is not the P or N element of a pair"
            }
            dict set pairs $key $side [element $name ${name}_ [lindex $words 1] [lindex $words 2]]
        }
        cmfb {
            set cmfb [dict get $library subckts cmfb]
            set nets [dict create]
            foreach port [dict get $cmfb ports] net [lrange $words 1 end-1] {
                dict set nets $port $net
            }
            foreach child [dict get $cmfb elements] {
                lassign $child child_words
                set child_name [string tolower [lindex $child_words 0]]
                if {![regexp {^x([pn])([pn])([0-9]+)$} $child_name -> first second index]} {
                    error "volgmlp_core.tcl: cmfb element $child_name is not named XPP1, XNP1 and so on"
                }
                # XPP pairs with XNN and XNP with XPN, both of one scale
                set key "${name}_[expr {$first eq $second ? "straight" : "crossed"}]$index"
                set side [expr {$first eq "p" ? "p" : "n"}]
                dict set pairs $key $side [element ${name}_$child_name ${name}_${child_name}_ \
                    [dict get $nets [lindex $child_words 1]] [dict get $nets [lindex $child_words 2]]]
            }
        }
    }
}
dict for {key pair} $pairs {
    if {![dict exists $pair p] || ![dict exists $pair n]} {
        error "volgmlp_core.tcl: the pair $key lacks its P or N element"
    }
    if {[dict get $pair p sizes] ne [dict get $pair n sizes]} {
        error "volgmlp_core.tcl: the elements of pair $key differ in size"
    }
}

# ----------------------------------------------------------------------------
# Capacitor banks and bridges
# ----------------------------------------------------------------------------

set blocks {}
foreach instance [dict get $core elements] {
    lassign $instance words
    set name  [string tolower [lindex $words 0]]
    set model [string tolower [lindex $words end]]
    if {$model ni {cap_bank cap_bridge}} { continue }
    set fixed    [device ${name}_XCFIX]
    set switched [device ${name}_XCSW]
    set block [dict create name $name kind $model \
        fixed_top     [lindex [dict get $fixed nets] 0] \
        fixed_bottom  [lindex [dict get $fixed nets] 1] \
        switched_top  [lindex [dict get $switched nets] 0] \
        switched_bottom [lindex [dict get $switched nets] 1] \
        fixed_count   [expr {int([dict get $fixed params m])}] \
        switched_count [expr {int([dict get $switched params m])}] \
        fixed_side    [size ${name}_XCFIX w] \
        switched_side [size ${name}_XCSW w]]
    if {[size ${name}_XCFIX w] != [size ${name}_XCFIX l] || [size ${name}_XCSW w] != [size ${name}_XCSW l]} {
        error "volgmlp_core.tcl: the plates of $name are not square"
    }
    if {[dict get $block switched_count] != 3 * [dict get $block fixed_count]} {
        error "volgmlp_core.tcl: $name does not hold three switched plates per fixed plate"
    }
    set switches {}
    foreach switch [expr {$model eq "cap_bank" ? {XMSW} : {XMIA XMNA XMNB XMIB XMPA XMPB}}] {
        set record [device ${name}_$switch]
        lappend switches [dict create model [dict get $record model] \
            nets [dict get $record nets] w [size ${name}_$switch w] l [size ${name}_$switch l]]
    }
    dict set block switches $switches
    lappend blocks $block
}

# ============================================================================
# Drawing primitives
# ============================================================================

proc grid {value} {
    expr {round($value * 200.0) / 200.0}
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid [expr {min($x1, $x2)}]] [grid [expr {min($y1, $y2)}]] \
               [grid [expr {max($x1, $x2)}]] [grid [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc hwire {layer y x1 x2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

# Pads of each metal and the painted size of each via (cut plus border)
array set pad_half {1 0.2 2 0.2 3 0.2 4 0.2 5 0.5 6 1.0 7 1.0}
array set via_half {1 0.1 2 0.1 3 0.1 4 0.1 5 0.31 6 0.95}

# Via stack from metal bottom to metal top at one point
proc stack {x y bottom top} {
    global pad_half via_half
    for {set level $bottom} {$level <= $top} {incr level} {
        square metal$level $x $y $pad_half($level)
    }
    for {set level $bottom} {$level < $top} {incr level} {
        square via$level $x $y $via_half($level)
    }
}

# Cell made by a kit generator, cached by its parameters
array set generated {}
proc generated {generator args} {
    global generated
    set key [list $generator {*}$args]
    if {![info exists generated($key)]} {
        set parent [cellname list window]
        load generator_scratch -silent
        set before [cellname list children generator_scratch]
        box values 0 0 0 0
        magic::gencell sg13g2::$generator scratch_instance {*}$args
        set made {}
        foreach child [cellname list children generator_scratch] {
            if {$child ni $before} { lappend made $child }
        }
        if {[llength $made] != 1} {
            error "volgmlp_core.tcl: $generator $args made the cells '$made'"
        }
        set generated($key) [lindex $made 0]
        load $parent
    }
    return $generated($key)
}

# Places a cell with the lower left of its bounding box at (x, y).
proc place {cell x y {orientation ""}} {
    box values [grid $x] [grid $y] [grid $x] [grid $y]
    if {$orientation eq ""} {
        getcell $cell
    } else {
        getcell $cell $orientation
    }
}

# Bounding box of a cell in microns
proc bounds {cell} {
    set parent [cellname list window]
    load $cell
    select top cell
    set values [box values]
    load $parent
    return $values
}

# Labelled point on a metal
proc pin {layer x y name} {
    square $layer $x $y 0.1
    box values [grid [expr {$x - 0.1}]] [grid [expr {$y - 0.1}]] \
               [grid [expr {$x + 0.1}]] [grid [expr {$y + 0.1}]]
    label $name c $layer
}

# ============================================================================
# Composite: one MOS pair in its isolated well
# ============================================================================
#
# The tub box is the nBuLay; the kit draws the NWell ring and its tap
# around it. The nMOS sits in the isolated p-well, the pMOS in an NWell
# merged with the ring, and both sources, the p-well tap and the ring
# meet on Metal1. Four Metal2 stubs (nMOS drain and gate, pMOS drain and
# gate) and one Metal4 stub (the bottom plate of CBAL) leave at the top.

set composite_margin 2.0
array set composites {}

proc composite {wn ln wp lp cbal} {
    global composites composite_margin
    set key [list $wn $ln $wp $lp $cbal]
    if {[info exists composites($key)]} {
        return $composites($key)
    }
    set nmos [generated sg13_hv_nmos w $wn l $ln nf 1 m 1 viasrc 0 viadrn 0 viagate 0 botc 0]
    set pmos [generated sg13_hv_pmos w $wp l $lp nf 1 m 1 viasrc 0 viadrn 0 viagate 0 botc 0]
    set mim  [generated cap_cmim w $cbal l $cbal]
    set name composite_[array size composites]
    set parent [cellname list window]
    load $name -silent

    # Tub and devices
    set ring_in 0.745
    set xn0  2.25
    set xp0  [expr {$xn0 + $ln + 0.68 + 1.5 + 0.62}]
    set ya0  2.0
    set ytop [expr {$ya0 + $wp}]
    set ynb  [expr {$ytop - $wn}]
    set tw   [expr {ceil(($xp0 + $lp + 0.68 + 1.13) * 10.0) / 10.0}]
    set th   [expr {ceil(($ytop + 0.37 + 1.0 + $ring_in) * 10.0) / 10.0}]
    box values 0 0 $tw $th
    sg13g2::hvdeep_nwell_draw
    rect nwell [expr {$xp0 - 0.62}] 0 $tw $th

    # The thick-oxide marker of the kit's top ring tap comes out 10 nm
    # under its minimum width (TGO.f), so that tap and its NWell are widened.
    set y_tap [expr {$th + 0.03}]
    rect nwell -0.805 [expr {$th - 0.8}] [expr {$tw + 0.805}] [expr {$th + 0.86}]
    rect hvnsd 0 [expr {$y_tap + 0.1}] $tw [expr {$y_tap + 0.165}]
    rect hvnsd 0 [expr {$y_tap - 0.165}] $tw [expr {$y_tap - 0.1}]

    place $nmos $xn0 [expr {$ynb - 0.18}]
    place $pmos [expr {$xp0 - 0.62}] [expr {$ya0 - 0.62}]

    set x_ndrain  [expr {$xn0 + 0.15}]
    set x_nsource [expr {$xn0 + $ln + 0.53}]
    set x_ngate   [expr {$xn0 + 0.34 + $ln / 2.0}]
    set x_psource [expr {$xp0 + 0.15}]
    set x_pdrain  [expr {$xp0 + $lp + 0.53}]
    set x_pgate   [expr {$xp0 + 0.34 + $lp / 2.0}]

    # Sources, p-well tap and ring on Metal1
    box values [grid [expr {$x_nsource - 0.15}]] [grid [expr {$ynb - 2.28}]] \
               [grid [expr {$x_nsource + 0.15}]] [grid [expr {$ynb - 0.78}]]
    sg13g2::hvsubconn_draw
    vwire metal1 $x_nsource -0.03 [expr {$ynb + 0.07}] 0.26
    vwire metal1 $x_psource -0.03 [expr {$ya0 + 0.07}] 0.26

    # Stubs to the band above
    set top [expr {$th + $composite_margin}]
    foreach {x y} [list $x_ndrain [expr {$ytop - 0.4}] $x_ngate [expr {$ytop + 0.37}] \
                        $x_pdrain [expr {$ytop - 0.4}] $x_pgate [expr {$ytop + 0.37}]] {
        stack $x $y 1 2
        vwire metal2 $x $y $top 0.4
    }

    # CBAL between the source node and VSS
    set plate [expr {$cbal + 1.2}]
    set mx0 1.0
    set my0 2.5
    place $mim $mx0 $my0
    set mcx [expr {$mx0 + $plate / 2.0}]
    set mcy [expr {$my0 + $plate / 2.0}]
    set ys  [expr {$my0 + $plate + 2.0}]
    stack $x_nsource $ys 1 6
    rect metal6 [expr {$x_nsource - 1.0}] $mcy [expr {$x_nsource + 1.0}] [expr {$ys + 1.0}]
    rect metal6 $mcx [expr {$mcy - 0.82}] [expr {$x_nsource + 1.0}] [expr {$mcy + 0.82}]
    set x_vss [expr {$mx0 + 0.5}]
    stack $x_vss [expr {$my0 + 0.5}] 4 5
    vwire metal4 $x_vss [expr {$my0 + 0.5}] $top 0.4

    set composites($key) [dict create cell $name width [expr {$tw + 2 * $composite_margin}] \
        height [expr {$th + 2 * $composite_margin}] x0 [expr {-$composite_margin}] \
        y0 [expr {-$composite_margin}] \
        stubs [dict create ndrain $x_ndrain ngate $x_ngate pdrain $x_pdrain pgate $x_pgate vss $x_vss]]
    load $parent
    return $composites($key)
}

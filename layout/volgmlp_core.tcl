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

# Places a cell of this script with its origin at (x, y).
proc place_origin {cell x y {orientation 0}} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [grid $x] [grid $y] $orientation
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
    global composites composite_margin frame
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
    # Every composite has the outline of the largest, so bands line up.
    lassign $frame wn_frame ln_frame wp_frame lp_frame
    set ring_in 0.745
    set xn0  2.25
    set xp0  [expr {$xn0 + $ln_frame + 0.68 + 1.5 + 0.62}]
    set ytop [expr {2.0 + $wp_frame}]
    set ya0  [expr {$ytop - $wp}]
    set ynb  [expr {$ytop - $wn}]
    set tw   [expr {ceil(($xp0 + $lp_frame + 0.68 + 1.13) * 10.0) / 10.0}]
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
    rect metal6 [expr {$x_nsource - 0.95}] $mcy [expr {$x_nsource + 0.95}] [expr {$ys + 0.95}]
    rect metal6 $mcx [expr {$mcy - 0.95}] [expr {$x_nsource + 0.95}] [expr {$mcy + 0.95}]
    set x_vss [expr {$mx0 + 0.5}]
    stack $x_vss [expr {$my0 + 0.5}] 4 5
    vwire metal4 $x_vss [expr {$my0 + 0.5}] $top 0.4

    set composites($key) [dict create cell $name width [expr {$tw + 2 * $composite_margin}] \
        ring [list [expr {$th + 1.61}] [expr {$tw + 1.61}]] \
        height [expr {$th + 2 * $composite_margin}] x0 [expr {-$composite_margin}] \
        y0 [expr {-$composite_margin}] \
        stubs [dict create ndrain $x_ndrain ngate $x_ngate pdrain $x_pdrain pgate $x_pgate vss $x_vss]]
    load $parent
    return $composites($key)
}

# ============================================================================
# Transconductor region
# ============================================================================
#
# Each pair is a quad of composites, the P element's upper composite over
# the N element's lower one on the left and the reverse on the right, so
# the two elements share one centroid. Upper composites send their stubs
# into a band of Metal3 tracks above the quad, lower ones (mirrored) into a
# band below. Each quad's four signal nets rise on Metal4 lines in the
# spine between its columns, straight to the bus.

set pitch_track 1.0
set band_top_height 9.0
set band_bottom_height 8.0
set quad_rows 3

proc quad_geometry {composite} {
    global quad_rows pitch_track band_top_height band_bottom_height
    set spine [expr {(4 * $quad_rows + 1) * $pitch_track + 1.0}]
    dict create \
        spine  $spine \
        width  [expr {2 * [dict get $composite width] + $spine}] \
        height [expr {$band_top_height + $band_bottom_height + 2 * [dict get $composite height]}]
}

# Draws one quad with its lower left at (x, y); returns the spine lines
# as a list of {net x y_low}.
proc draw_quad {pair composite x y row} {
    global pitch_track band_top_height band_bottom_height quad_rows
    set geometry [quad_geometry $composite]
    set cw [dict get $composite width]
    set ch [dict get $composite height]
    set cell [dict get $composite cell]
    set stubs [dict get $composite stubs]
    set x0 [dict get $composite x0]
    set y0 [dict get $composite y0]
    set right [expr {$x + $cw + [dict get $geometry spine]}]
    set y_lower [expr {$y + $band_bottom_height}]
    set y_upper [expr {$y_lower + $ch}]
    set y_band  [expr {$y_upper + $ch}]

    # Composites: P upper and N lower on the left, N upper and P lower on the right
    set height [expr {[dict get $composite height] + $y0}]
    place_origin $cell [expr {$x - $x0}] [expr {$y_upper - $y0}]
    place_origin $cell [expr {$right - $x0}] [expr {$y_upper - $y0}]
    place_origin $cell [expr {$x - $x0}] [expr {$y_lower + $height}] v
    place_origin $cell [expr {$right - $x0}] [expr {$y_lower + $height}] v

    # Tracks, counted away from the composites
    set p [dict get $pair p]
    set n [dict get $pair n]
    set locals [list [dict get $p in] [dict get $p out] [dict get $n in] [dict get $n out]]
    set top_y {}
    set bottom_y {}
    for {set k 0} {$k < 7} {incr k} {
        lappend top_y [expr {$y_band + ($k + 1) * $pitch_track}]
        lappend bottom_y [expr {$y_lower - ($k + 1) * $pitch_track}]
    }
    set x_end [expr {$x + [dict get $geometry width]}]
    foreach k {0 1 2 3} {
        hwire metal3 [lindex $top_y $k] $x $x_end 0.4
        hwire metal3 [lindex $bottom_y $k] $x $x_end 0.4
    }
    set top_tracks [dict create \
        [lindex $locals 0] [lindex $top_y 0] [lindex $locals 1] [lindex $top_y 1] \
        [lindex $locals 2] [lindex $top_y 2] [lindex $locals 3] [lindex $top_y 3] \
        VSS [lindex $top_y 4] VGP [lindex $top_y 5] VDD [lindex $top_y 6]]
    set bottom_tracks [dict create \
        [lindex $locals 0] [lindex $bottom_y 0] [lindex $locals 1] [lindex $bottom_y 1] \
        [lindex $locals 2] [lindex $bottom_y 2] [lindex $locals 3] [lindex $bottom_y 3] \
        VSS [lindex $bottom_y 4] VGN [lindex $bottom_y 5]]

    # Stubs of each composite to their tracks
    foreach {cx element} [list $x $p $right $n] {
        set mapping [dict create ndrain VDD ngate VGP pdrain [dict get $element out] pgate [dict get $element in]]
        foreach {stub net} $mapping {
            set sx [expr {$cx - $x0 + [dict get $stubs $stub]}]
            set ty [dict get $top_tracks $net]
            vwire metal2 $sx $y_band $ty 0.4
            stack $sx $ty 2 3
        }
        set sx [expr {$cx - $x0 + [dict get $stubs vss]}]
        vwire metal4 $sx $y_band [dict get $top_tracks VSS] 0.4
        stack $sx [dict get $top_tracks VSS] 3 4
    }
    foreach {cx element} [list $x $n $right $p] {
        set mapping [dict create ndrain [dict get $element out] ngate [dict get $element in] pdrain VSS pgate VGN]
        foreach {stub net} $mapping {
            set sx [expr {$cx - $x0 + [dict get $stubs $stub]}]
            set ty [dict get $bottom_tracks $net]
            vwire metal2 $sx $y_lower $ty 0.4
            stack $sx $ty 2 3
        }
        set sx [expr {$cx - $x0 + [dict get $stubs vss]}]
        vwire metal4 $sx $y_lower [dict get $bottom_tracks VSS] 0.4
        stack $sx [dict get $bottom_tracks VSS] 3 4
    }

    # Substrate taps under the outer edge of each band, tied to VSS
    set x_tie [expr {$x + $cw + 0.5 * $pitch_track}]
    foreach {y_tap y_vss} [list [expr {$y_band + 8.0 * $pitch_track}] [dict get $top_tracks VSS] \
                                [expr {$y_lower - 7.5 * $pitch_track}] [dict get $bottom_tracks VSS]] {
        stack $x_tie $y_tap 1 2
        vwire metal2 $x_tie $y_tap $y_vss 0.4
        stack $x_tie $y_vss 2 3
    }

    # Spine lines
    set lines {}
    foreach k {0 1 2 3} {
        set net [lindex $locals $k]
        set lx [expr {$x + $cw + (1 + 4 * $row + $k) * $pitch_track + 0.5}]
        stack $lx [dict get $top_tracks $net] 3 4
        stack $lx [dict get $bottom_tracks $net] 3 4
        lappend lines [list $net $lx [dict get $bottom_tracks $net]]
    }
    return [dict create lines $lines \
        rails [dict create VSS [list [dict get $top_tracks VSS] [dict get $bottom_tracks VSS]] \
                           VGP [list [dict get $top_tracks VGP]] VDD [list [dict get $top_tracks VDD]] \
                           VGN [list [dict get $bottom_tracks VGN]]] \
        taps [list [expr {$y_band + 8.0 * $pitch_track}] [expr {$y_lower - 7.5 * $pitch_track}]]]
}

# ============================================================================
# Capacitor field
# ============================================================================
#
# Every bank and bridge is a block of three rows of unit plates in which
# its C and 3C plates share one centroid; odd counts take a centre plate
# and two mirrored triples, the rest go in mirrored pairs, and the cells
# left over are dummies. Blocks are packed in shelves of three rows, gaps
# are filled with dummies, and one ring of dummies surrounds the field.
# Dummies are small plates: the kit's recommended MIM total for a chip
# (MIM.gR) leaves too little area for full-size ones.
# Top plates join TopMetal2 tracks and bottom plates Metal4 tracks, each
# row its own, all leaving the field to the left.

set field_pitch 28.0
set block_rows  3
set offsets_tm2 {2.0 -2.0 6.0 -6.0 10.0 -10.0}
set offsets_m4  {0.6 -0.6 3.2 -3.2 4.6 -4.6 7.2 -7.2 8.6 -8.6}
set dummy_side 8.0

# Classes f, s and d of a block's cells, as a dict of {column row} -> class
proc block_pattern {count} {
    global block_rows
    set rows $block_rows
    set cells [expr {4 * $count + ($count % 2 ? 3 : 0)}]
    set columns [expr {int(ceil($cells / double($rows)))}]
    if {$count % 2 && $columns % 2 == 0} { incr columns }
    set dummies [expr {$rows * $columns - 4 * $count}]

    # Doubled coordinates about the centre
    set free {}
    for {set c 0} {$c < $columns} {incr c} {
        for {set r 0} {$r < $rows} {incr r} {
            lappend free [list [expr {2 * $c - ($columns - 1)}] [expr {2 * $r - ($rows - 1)}]]
        }
    }
    set classes [dict create]
    set need [dict create f $count s [expr {3 * $count}] d $dummies]
    if {$rows % 2 && $columns % 2} {
        set centre [expr {$count % 2 ? "f" : "d"}]
        dict set classes {0 0} $centre
        dict incr need $centre -1
    }
    if {$count % 2} {
        foreach cell {{2 0} {-2 2} {0 -2}} {
            dict set classes $cell d
            dict set classes [list [expr {-[lindex $cell 0]}] [expr {-[lindex $cell 1]}]] s
        }
        dict incr need d -3
        dict incr need s -3
    }

    # Mirrored pairs, spread by the largest share still owed
    set pairs {}
    foreach cell $free {
        lassign $cell x y
        if {[dict exists $classes $cell]} { continue }
        if {$x > 0 || ($x == 0 && $y > 0)} { lappend pairs $cell }
    }
    set owed [dict create f [expr {[dict get $need f] / 2}] s [expr {[dict get $need s] / 2}] \
                          d [expr {[dict get $need d] / 2}]]
    set total [expr {[dict get $owed f] + [dict get $owed s] + [dict get $owed d]}]
    if {$total != [llength $pairs] || [dict get $need f] % 2 || [dict get $need s] % 2 || [dict get $need d] % 2} {
        error "volgmlp_core.tcl: no common-centroid pattern for $count plates in $rows by $columns"
    }
    set given [dict create f 0 s 0 d 0]
    set k 0
    foreach cell [lsort -command pair_order $pairs] {
        incr k
        set best ""
        foreach class {f s d} {
            if {[dict get $given $class] >= [dict get $owed $class]} { continue }
            set lag [expr {$k * [dict get $owed $class] / double($total) - [dict get $given $class]}]
            if {$best eq "" || $lag > $best_lag} {
                set best $class
                set best_lag $lag
            }
        }
        dict incr given $best
        dict set classes $cell $best
        dict set classes [list [expr {-[lindex $cell 0]}] [expr {-[lindex $cell 1]}]] $best
    }

    set pattern [dict create]
    dict for {cell class} $classes {
        lassign $cell x y
        dict set pattern [list [expr {($x + $columns - 1) / 2}] [expr {($y + $rows - 1) / 2}]] $class
    }
    return [dict create columns $columns pattern $pattern]
}

proc pair_order {a b} {
    set ka [expr {[lindex $a 0] * 100 + [lindex $a 1]}]
    set kb [expr {[lindex $b 0] * 100 + [lindex $b 1]}]
    expr {$ka < $kb ? -1 : ($ka > $kb ? 1 : 0)}
}

# Checks that both classes of a pattern share the block's centre.
proc check_centroid {name pattern columns} {
    global block_rows
    foreach class {f s d} {
        set sx 0.0
        set sy 0.0
        set n 0
        dict for {cell value} $pattern {
            if {$value ne $class} { continue }
            set sx [expr {$sx + [lindex $cell 0] - ($columns - 1) / 2.0}]
            set sy [expr {$sy + [lindex $cell 1] - ($block_rows - 1) / 2.0}]
            incr n
        }
        if {$n > 0 && (abs($sx) > 1e-9 || abs($sy) > 1e-9)} {
            error "volgmlp_core.tcl: the $class plates of $name are off the centre by ($sx, $sy)"
        }
    }
}

# Shelves: blocks in first-fit order of falling width, at most one bridge
# in a shelf (a bridge's two top nets take two TopMetal2 tracks), and the
# field widened until it is about as tall as it is wide
proc pack_blocks {blocks} {
    global block_rows
    set total 0
    set widest 0
    foreach block $blocks {
        incr total [dict get $block columns]
        set widest [expr {max($widest, [dict get $block columns])}]
    }
    set order [lmap item [lsort -integer -decreasing -index 1 \
        [lmap b $blocks {list $b [dict get $b columns]}]] {lindex $item 0}]
    for {set width $widest} {1} {incr width} {
        set shelves {}
        set used {}
        set bridged {}
        foreach block $order {
            set bridge [expr {[dict get $block kind] eq "cap_bridge"}]
            set placed 0
            for {set s 0} {$s < [llength $shelves]} {incr s} {
                if {[lindex $used $s] + [dict get $block columns] > $width} { continue }
                if {[llength [lindex $shelves $s]] >= $block_rows} { continue }
                if {$bridge && [lindex $bridged $s]} { continue }
                dict set block column [expr {[lindex $used $s] + 1}]
                lset shelves $s [concat [lindex $shelves $s] [list $block]]
                lset used $s [expr {[lindex $used $s] + [dict get $block columns]}]
                lset bridged $s [expr {[lindex $bridged $s] || $bridge}]
                set placed 1
                break
            }
            if {!$placed} {
                dict set block column 1
                lappend shelves [list $block]
                lappend used [dict get $block columns]
                lappend bridged $bridge
            }
        }
        if {$block_rows * [llength $shelves] <= $width + 2} {
            return [dict create width $width shelves $shelves]
        }
    }
}

# Nets of one unit by class
proc unit_nets {block class} {
    switch -- $class {
        f { list [dict get $block fixed_top] [dict get $block fixed_bottom] }
        s { list [dict get $block switched_top] [dict get $block switched_bottom] }
        default { list VSS VSS }
    }
}

# Offsets of a row's nets on one layer, the smallest plates nearest the centre
proc assign_offsets {needs offsets layer row} {
    set order [lsort -real -index 1 [lmap {net half} $needs {list $net $half}]]
    if {[llength $order] > [llength $offsets]} {
        error "volgmlp_core.tcl: row $row needs [llength $order] $layer tracks, more than [llength $offsets]"
    }
    set result [dict create]
    foreach item $order offset [lrange $offsets 0 [expr {[llength $order] - 1}]] {
        dict set result [lindex $item 0] $offset
    }
    return $result
}

proc draw_field {fx fy blocks} {
    global field_pitch block_rows offsets_tm2 offsets_m4 mim_area dummy_side
    set packing [pack_blocks $blocks]
    set width   [dict get $packing width]
    set shelves [dict get $packing shelves]
    set columns [expr {$width + 2}]
    set rows    [expr {$block_rows * [llength $shelves] + 2}]

    # Units of every cell: {block class side} by {column row}
    set units [dict create]
    for {set c 0} {$c < $columns} {incr c} {
        for {set r 0} {$r < $rows} {incr r} {
            dict set units [list $c $r] [list "" d $dummy_side]
        }
    }
    set device_rows {}
    for {set s 0} {$s < [llength $shelves]} {incr s} {
        set shelf [lindex $shelves $s]
        set row0 [expr {1 + $block_rows * $s}]
        set k 0
        foreach block $shelf {
            dict for {cell class} [dict get $block pattern] {
                lassign $cell c r
                set side [dict get [dict create f [dict get $block fixed_side] \
                    s [dict get $block switched_side] d $dummy_side] $class]
                dict set units [list [expr {[dict get $block column] + $c}] [expr {$row0 + $r}]] \
                    [list $block $class $side]
            }
            lappend device_rows [list $block [expr {$row0 + $k}] $row0]
            incr k
        }
    }

    # Track offsets per row
    set track_tm2 [dict create]
    set track_m4  [dict create]
    for {set r 0} {$r < $rows} {incr r} {
        set top_needs [dict create]
        set bottom_needs [dict create]
        for {set c 0} {$c < $columns} {incr c} {
            lassign [dict get $units [list $c $r]] block class side
            lassign [unit_nets $block $class] top bottom
            foreach {needs net} [list top_needs $top bottom_needs $bottom] {
                if {![dict exists [set $needs] $net] || [dict get [set $needs] $net] > $side} {
                    dict set $needs $net $side
                }
            }
        }
        dict set track_tm2 $r [assign_offsets $top_needs $offsets_tm2 TopMetal2 $r]
        dict set track_m4  $r [assign_offsets $bottom_needs $offsets_m4 Metal4 $r]
    }

    # Plates and their vias
    set reach [dict create]
    dict for {cell unit} $units {
        lassign $cell c r
        lassign $unit block class side
        lassign [unit_nets $block $class] top bottom
        set cx [expr {$fx + ($c + 0.5) * $field_pitch}]
        set cy [expr {$fy + ($r + 0.5) * $field_pitch}]
        set half [expr {$side / 2.0}]
        set mim [generated cap_cmim w $side l $side]
        place $mim [expr {$cx - $half - 0.6}] [expr {$cy - $half - 0.6}]
        set kind [expr {$class eq "d" ? "dummy" : "plates"}]
        dict set mim_area $kind [expr {[dict get $mim_area $kind] + $side * $side}]

        set ty [expr {$cy + [dict get $track_tm2 $r $top]}]
        if {abs([dict get $track_tm2 $r $top]) + 0.95 > $half - 0.2} {
            error "volgmlp_core.tcl: the TopVia2 of $top misses the $side um plate in row $r"
        }
        stack $cx $ty 6 7
        set by [expr {$cy + [dict get $track_m4 $r $bottom]}]
        stack $cx $by 4 5
        foreach {layer net y} [list 7 $top $ty 4 $bottom $by] {
            set key [list $layer $net $r]
            if {![dict exists $reach $key] || [dict get $reach $key x] < $cx} {
                dict set reach $key [dict create x $cx y $y]
            }
        }
    }
    return [dict create reach $reach device_rows $device_rows \
        x1 [expr {$fx + $columns * $field_pitch}] y1 [expr {$fy + $rows * $field_pitch}] \
        columns $columns rows $rows]
}

# ============================================================================
# Range switches
# ============================================================================
#
# Each block's switches stand in one row of its shelf, left of the field.
# Gates rise and sources and drains fall on Metal3 to Metal2 tracks above
# and below the devices; nMOS bodies take a substrate tap under the VSS
# track and pMOS bodies an NWell tap under the VDD track.

set finger_max 7.0
set switch_upper {6.475 7.4 8.325 9.25}
set switch_lower {-6.475 -7.4 -8.325 -9.25 -10.175}

proc fingers {w} {
    global finger_max
    expr {int(ceil($w / $finger_max - 1e-9))}
}

proc device_width {switch} {
    set nf [fingers [dict get $switch w]]
    expr {$nf * ([dict get $switch l] + 0.38) + 0.3}
}

proc switch_row_width {block} {
    set width 4.0
    foreach switch [dict get $block switches] {
        set width [expr {$width + [device_width $switch] + 1.5}]
    }
    return $width
}

proc ntap_draw {x1 x2 y} {
    rect hvnsc $x1 [expr {$y - 0.08}] $x2 [expr {$y + 0.08}]
    rect hvnsd [expr {$x1 - 0.07}] [expr {$y - 0.155}] [expr {$x2 + 0.07}] [expr {$y + 0.155}]
    rect metal1 [expr {$x1 - 0.12}] [expr {$y - 0.08}] [expr {$x2 + 0.12}] [expr {$y + 0.08}]
}

# Draws one block's switches centred on yc from x; returns the Metal2 tracks
# as a dict net -> {y x_low x_high}.
proc draw_switches {block x yc} {
    global switch_upper switch_lower
    set tracks [dict create VDD [list [expr {$yc + 5.55}] $x $x] VSS [list [expr {$yc - 5.55}] $x $x]]
    set upper $switch_upper
    set lower $switch_lower
    set order {}
    foreach switch [dict get $block switches] {
        if {[dict get $switch model] eq "sg13_hv_nmos"} { lappend order $switch }
    }
    set nmos_end $x
    set pmos_start ""
    foreach switch [dict get $block switches] {
        if {[dict get $switch model] eq "sg13_hv_pmos"} { lappend order $switch }
    }
    set ax $x
    foreach switch $order {
        set model [dict get $switch model]
        set l  [dict get $switch l]
        set nf [fingers [dict get $switch w]]
        set wf [grid [expr {[dict get $switch w] / $nf}]]
        lassign [dict get $switch nets] drain gate source
        if {$model eq "sg13_hv_pmos" && $pmos_start eq ""} {
            set ax [expr {$ax + 2.0}]
            set pmos_start $ax
        }
        set ay [expr {$yc - $wf / 2.0}]
        set cell [generated $model w $wf l $l nf $nf m 1 viasrc 0 viadrn 0 viagate 0 botc 0]
        if {$model eq "sg13_hv_nmos"} {
            place $cell $ax [expr {$ay - 0.18}]
        } else {
            place $cell [expr {$ax - 0.62}] [expr {$ay - 0.62}]
        }

        # Sources and drains down, gates up
        set step [expr {$l + 0.38}]
        for {set k 0} {$k <= $nf} {incr k} {
            set net [expr {$k % 2 ? $drain : $source}]
            if {![dict exists $tracks $net]} {
                dict set tracks $net [list [lindex $lower 0] $ax $ax]
                set lower [lrange $lower 1 end]
                if {[lindex [dict get $tracks $net] 0] eq ""} {
                    error "volgmlp_core.tcl: too many switch nets in [dict get $block name]"
                }
                dict set tracks $net [lreplace [dict get $tracks $net] 0 0 [expr {$yc + [lindex [dict get $tracks $net] 0]}]]
            }
            set sx [expr {$ax + 0.15 + $k * $step}]
            set ty [lindex [dict get $tracks $net] 0]
            stack $sx $yc 1 3
            vwire metal3 $sx $yc $ty 0.4
            stack $sx $ty 2 3
            dict set tracks $net [extend [dict get $tracks $net] $sx]
        }
        for {set k 0} {$k < $nf} {incr k} {
            if {![dict exists $tracks $gate]} {
                dict set tracks $gate [list [expr {$yc + [lindex $upper 0]}] $ax $ax]
                set upper [lrange $upper 1 end]
            }
            set gx [expr {$ax + 0.34 + $l / 2.0 + $k * $step}]
            set gy [expr {$ay + $wf + 0.37}]
            set ty [lindex [dict get $tracks $gate] 0]
            stack $gx $gy 1 3
            vwire metal3 $gx $gy $ty 0.4
            stack $gx $ty 2 3
            dict set tracks $gate [extend [dict get $tracks $gate] $gx]
        }
        set ax [expr {$ax + $nf * $step + 0.3}]
        if {$model eq "sg13_hv_nmos"} { set nmos_end $ax }
        set ax [expr {$ax + 1.5}]
    }

    # Body taps
    box values [grid [expr {$x + 0.2}]] [grid [expr {$yc - 5.63}]] [grid [expr {$nmos_end - 0.2}]] [grid [expr {$yc - 5.47}]]
    sg13g2::hvsubconn_draw
    for {set tx [expr {$x + 0.5}]} {$tx < $nmos_end - 0.5} {set tx [expr {$tx + 2.0}]} {
        stack $tx [expr {$yc - 5.55}] 1 2
    }
    dict set tracks VSS [extend [dict get $tracks VSS] $nmos_end]
    if {$pmos_start ne ""} {
        set pmos_end [expr {$ax - 1.5}]
        rect nwell [expr {$pmos_start - 1.2}] [expr {$yc - 5.0}] [expr {$pmos_end + 1.2}] [expr {$yc + 6.4}]
        ntap_draw [expr {$pmos_start - 0.2}] [expr {$pmos_end + 0.2}] [expr {$yc + 5.55}]
        for {set tx $pmos_start} {$tx < $pmos_end} {set tx [expr {$tx + 2.0}]} {
            stack $tx [expr {$yc + 5.55}] 1 2
        }
        dict set tracks VDD [list [expr {$yc + 5.55}] $pmos_start $pmos_end]
    } else {
        dict unset tracks VDD
    }
    return $tracks
}

proc extend {track x} {
    lassign $track y low high
    list $y [expr {min($low, $x)}] [expr {max($high, $x)}]
}

# ============================================================================
# Core
# ============================================================================

load volgmlp_core -silent
set mim_area [dict create plates 0.0 dummy 0.0 balance 0.0]

# ----------------------------------------------------------------------------
# Columns left of the field: switches, drops and side channel
# ----------------------------------------------------------------------------
set blocks [lmap block $blocks {
    set shape [block_pattern [dict get $block fixed_count]]
    check_centroid [dict get $block name] [dict get $shape pattern] [dict get $shape columns]
    dict merge $block $shape
}]

set switch_globals {VSS VDD AGND RANGE_L RANGE_H}
set x_globals [dict create]
set k 0
foreach net $switch_globals {
    dict set x_globals $net [expr {3.0 + 1.5 * $k}]
    incr k
}
set x_devices [expr {3.0 + 1.5 * [llength $switch_globals] + 2.0}]
set device_width 0.0
foreach block $blocks {
    set device_width [expr {max($device_width, [switch_row_width $block])}]
}
set x_drop0 [expr {$x_devices + $device_width + 2.0}]
# A shelf holds at most one bridge (two switch nets) and two banks.
set drops_per_shelf 4
set field_nets {}
foreach block $blocks {
    foreach key {fixed_top fixed_bottom switched_top switched_bottom} {
        set net [dict get $block $key]
        if {$net in $ports && $net ni $field_nets} { lappend field_nets $net }
    }
}
if {"VSS" ni $field_nets} { lappend field_nets VSS }
set x_side0 [expr {$x_drop0 + 2.5 * $drops_per_shelf + 2.0}]
set x_lines [dict create]
set k 0
foreach net $field_nets {
    dict set x_lines $net [expr {$x_side0 + 2.5 * $k}]
    incr k
}
set fx [expr {$x_side0 + 2.5 * [llength $field_nets] + 2.0}]

# ----------------------------------------------------------------------------
# Transconductors
# ----------------------------------------------------------------------------
set frame {0 0 0 0}
dict for {key pair} $pairs {
    lassign [dict get $pair p sizes] w1 l1 w2 l2 w3 l3 w4 l4
    set frame [lmap old $frame new [list [expr {max($w1, $w3)}] [expr {max($l1, $l3)}] \
        [expr {max($w2, $w4)}] [expr {max($l2, $l4)}]] {expr {max($old, $new)}}]
}
set quads {}
set wells {}
set composite ""
foreach key [dict keys $pairs] {
    set pair [dict get $pairs $key]
    lassign [dict get $pair p sizes] w1 l1 w2 l2 w3 l3 w4 l4 cbal1 cbal2
    if {$w1 != $w3 || $l1 != $l3 || $w2 != $w4 || $l2 != $l4 || $cbal1 != $cbal2} {
        error "volgmlp_core.tcl: the two composites of $key differ, which one cell cannot draw"
    }
    set drawn [composite $w1 $l1 $w2 $l2 $cbal1]
    if {$composite eq "" || [dict get $drawn width] > [dict get $composite width]} {
        set composite $drawn
    }
    dict set pair composite $drawn
    lappend quads $pair
    dict set mim_area balance [expr {[dict get $mim_area balance] + 4 * $cbal1 * $cbal1}]
}

# Quads of one size share the widest composite's column pitch.
set quad_height [dict get [quad_geometry $composite] height]
set gm_top [expr {$quad_rows * $quad_height}]
set gm [dict create lines {} x_end 0]
set column_pitch [expr {[dict get [quad_geometry $composite] width] + 2.0}]
set columns [expr {int(ceil([llength $quads] / double($quad_rows)))}]
set x_quads [expr {$fx + 8.0}]
set gm_globals [dict create VSS [expr {$fx + 3.0}] VGN [expr {$fx + 4.0}] \
                            VGP [expr {$fx + 5.0}] VDD [expr {$fx + 6.0}]]
set gm_low [dict create]
set gm_end [expr {$x_quads + $columns * $column_pitch}]
for {set index 0} {$index < [llength $quads]} {incr index} {
    set row    [expr {$index / $columns}]
    set column [expr {$index % $columns}]
    set pair [lindex $quads $index]
    set x [expr {$x_quads + $column * $column_pitch}]
    set y [expr {$gm_top - ($row + 1) * $quad_height}]
    set drawn [draw_quad $pair [dict get $pair composite] $x $y $row]
    lappend wells {*}[lrepeat 4 [dict get $pair composite ring]]
    dict lappend gm lines {*}[dict get $drawn lines]
    if {$column == 0} {
        dict for {net ys} [dict get $drawn rails] {
            foreach ry $ys {
                hwire metal3 $ry [dict get $gm_globals $net] $gm_end 0.4
                stack [dict get $gm_globals $net] $ry 3 4
                dict set gm_low $net $ry
            }
        }
        foreach ty [dict get $drawn taps] {
            box values [grid $x_quads] [grid [expr {$ty - 0.15}]] [grid [expr {$gm_end - 1.0}]] [grid [expr {$ty + 0.15}]]
            sg13g2::hvsubconn_draw
        }
    }
}
dict for {net gx} $gm_globals {
    dict lappend gm lines [list $net $gx [dict get $gm_low $net]]
}

# ----------------------------------------------------------------------------
# Bus
# ----------------------------------------------------------------------------
set bus_pitch 1.2
set bus_y0 [expr {$gm_top + 3.0}]
set bus_y [dict create]
set index 0
foreach port $ports {
    dict set bus_y $port [expr {$bus_y0 + $index * $bus_pitch}]
    incr index
}
set bus_top [expr {$bus_y0 + [llength $ports] * $bus_pitch}]

foreach line [dict get $gm lines] {
    lassign $line net lx ly
    set ty [dict get $bus_y $net]
    vwire metal4 $lx $ly $ty 0.4
    stack $lx $ty 2 4
}

# ----------------------------------------------------------------------------
# Field and switches
# ----------------------------------------------------------------------------
set fy [expr {$bus_top + 4.0}]
set field [draw_field $fx $fy $blocks]

# Drops: one Metal3 line per switch net, within its shelf
set x_drops [dict create]
set shelf_drops [dict create]
foreach item [dict get $field device_rows] {
    lassign $item block row row0
    foreach key {switched_top switched_bottom} {
        set net [dict get $block $key]
        if {$net in $ports || [dict exists $x_drops $net]} { continue }
        set j [expr {[dict exists $shelf_drops $row0] ? [dict get $shelf_drops $row0] : 0}]
        if {$j >= $drops_per_shelf} {
            error "volgmlp_core.tcl: the shelf at row $row0 has more than $drops_per_shelf switch nets"
        }
        dict set x_drops $net [expr {$x_drop0 + 2.5 * $j}]
        dict set shelf_drops $row0 [expr {$j + 1}]
    }
}

set spans [dict create]
proc span {key y} {
    global spans
    if {[dict exists $spans $key]} {
        lassign [dict get $spans $key] low high
        dict set spans $key [list [expr {min($low, $y)}] [expr {max($high, $y)}]]
    } else {
        dict set spans $key [list $y $y]
    }
}

# Field tracks to their exits
dict for {key target} [dict get $field reach] {
    lassign $key layer net row
    set y [dict get $target y]
    if {[dict exists $x_lines $net]} {
        set x_exit [dict get $x_lines $net]
        span [list line $net] $y
    } else {
        set x_exit [dict get $x_drops $net]
        span [list drop $net] $y
    }
    if {$layer == 7} {
        hwire metal7 $y $x_exit [dict get $target x] 2.0
        stack $x_exit $y 3 7
    } else {
        hwire metal4 $y $x_exit [dict get $target x] 0.5
        stack $x_exit $y 3 4
    }
}

# Switch rows
foreach item [dict get $field device_rows] {
    lassign $item block row row0
    set yc [expr {$fy + ($row + 0.5) * $field_pitch}]
    set tracks [draw_switches $block $x_devices $yc]
    dict for {net track} $tracks {
        lassign $track y low high
        if {$net in $switch_globals} {
            set x_exit [dict get $x_globals $net]
            span [list global $net] $y
        } elseif {[dict exists $x_lines $net]} {
            set x_exit [dict get $x_lines $net]
            span [list line $net] $y
        } else {
            set x_exit [dict get $x_drops $net]
            span [list drop $net] $y
        }
        hwire metal2 $y [expr {min($low, $x_exit)}] [expr {max($high, $x_exit)}] 0.4
        stack $x_exit $y 2 3
    }
}

# Vertical lines: drops within their shelf, the rest down to the bus
dict for {key range} $spans {
    lassign $key kind net
    lassign $range low high
    switch -- $kind {
        drop   { vwire metal3 [dict get $x_drops $net] $low $high 0.6 }
        line   - global {
            set lx [expr {$kind eq "line" ? [dict get $x_lines $net] : [dict get $x_globals $net]}]
            set ty [dict get $bus_y $net]
            vwire metal3 $lx $ty $high 0.6
            stack $lx $ty 2 3
        }
    }
}

# ----------------------------------------------------------------------------
# Bus tracks and port labels, in the order of the .subckt line
# ----------------------------------------------------------------------------
set x_bus_end [expr {max($gm_end, [dict get $field x1])}]
set index 1
foreach port $ports {
    set ty [dict get $bus_y $port]
    hwire metal2 $ty 0.5 $x_bus_end 0.5
    pin metal2 0.5 $ty $port
    port make $index
    incr index
}

# ============================================================================
# Output
# ============================================================================
select top cell
lassign [box values] x1 y1 x2 y2
set area [expr {($x2 - $x1) * ($y2 - $y1)}]
set plates [dict get $mim_area plates]
set balance [dict get $mim_area balance]
set dummy [dict get $mim_area dummy]
puts [format "volgmlp_core: %.1f um by %.1f um, area %.0f um2" [expr {$x2 - $x1}] [expr {$y2 - $y1}] $area]
puts [format "volgmlp_core: MIM area %.0f um2 without dummies (banks and bridges %.0f, CBAL %.0f), %.0f um2 with dummies" \
    [expr {$plates + $balance}] $plates $balance [expr {$plates + $balance + $dummy}]]
writeall force
gds write [file join $build_gds volgmlp_core.gds]

# Outer size of each drawn isolation well (height, width), for the
# well junctions that the simulated stand-in adds
set handle [open [file join $build_mag wells.txt] w]
foreach ring $wells {
    puts $handle [format "%.3f %.3f" {*}$ring]
}
close $handle
quit -noprompt

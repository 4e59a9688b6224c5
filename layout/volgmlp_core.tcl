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
# Transconductor rows
# ============================================================================
#
# Each pair is a quad: the P element's upper composite at the left and its
# lower one at the right, the N element's the other way round, so the two
# share one centroid. Upper composites are flipped, so that every stub
# ends in the channel between the two lines of composites, where each net
# has one Metal3 track cut to the span it needs. A row holds the pairs that
# drive one state: twins mirror each other about the core's axis, and the
# pair fed by a neighbouring state stands beside the central corridor, where
# straight Metal4 links join the channels of neighbouring rows.

set states {V1 I2 V3 I4 V5}
set row_plan [dict create \
    V1 {{xrs xin_a xcm_v1_straight1 xcm_v1_crossed1} {xi2_v1 xin_b xcm_v1_straight2 xcm_v1_crossed2}} \
    I2 {{xv1_i2 xcm_i2_straight1 xcm_i2_crossed1} {xv3_i2 xcm_i2_straight2 xcm_i2_crossed2}} \
    V3 {{xi2_v3 xcm_v3_straight1 xcm_v3_crossed1} {xi4_v3 xcm_v3_straight2 xcm_v3_crossed2}} \
    I4 {{xv3_i4 xcm_i4_straight1 xcm_i4_crossed1} {xv5_i4 xcm_i4_straight2 xcm_i4_crossed2}} \
    V5 {{xi4_v5 xcm_v5_straight1 xcm_v5_crossed1} {xrl xcm_v5_straight2 xcm_v5_crossed2}}]

# Half width of the corridor and the distances of its links from the axis:
# a state's link down runs left of the axis, its link up right of it, and
# the V and I states alternate between the inner and the outer pair. Every
# two links stand 9 um apart, beyond the 8 um within which Magic couples
# neighbours.
set corridor_half 34.0
proc link_slots {state} {
    expr {[string index $state 0] eq "V" ? {4.0 13.0} : {22.0 31.0}}
}

proc state_nets {state} {
    set digit [string index $state 1]
    dict create p ${state}P n ${state}N sp S${digit}P sn S${digit}N
}

# Channel tracks from the top with the space above each. The P and N
# tracks of the row's own state lie on either side of the other groups.
# Every other row takes its neighbours' N track first, so that the side
# coupling between two states adds P to P in one row and P to N in the
# other.
set channel_clearance 2.0
proc channel_plan {with_input flip} {
    set plan {VDD 0.0 VGP 1.2 VSS_t 1.2 own_p 3.0 own_sp 1.2}
    if {$with_input} {
        lappend plan in_p 3.0 in_n 5.4
    }
    if {$flip} {
        lappend plan nbr_n 3.0 nbr_p 5.4
    } else {
        lappend plan nbr_p 3.0 nbr_n 5.4
    }
    lappend plan own_sn 3.0 own_n 1.2 VSS_b 3.0 VGN 1.2
    return $plan
}

# Track heights of a row whose own P and N tracks straddle yc, and the
# edges of its channel
proc channel_layout {with_input flip yc} {
    global channel_clearance
    set offsets [dict create]
    set offset 0.0
    foreach {key gap} [channel_plan $with_input $flip] {
        set offset [expr {$offset - $gap}]
        dict set offsets $key $offset
    }
    set shift [expr {$yc - ([dict get $offsets own_p] + [dict get $offsets own_n]) / 2.0}]
    set heights [dict create]
    dict for {key offset} $offsets {
        dict set heights $key [expr {$offset + $shift}]
    }
    dict create heights $heights \
        top [expr {[dict get $heights VDD] + $channel_clearance}] \
        bottom [expr {[dict get $heights VGN] - $channel_clearance}]
}

# Draws one quad with its lower left at x_q between the channel edges;
# returns its stub ends as {net x corner metal4}.
proc draw_quad {pair x_q y_top y_bottom} {
    set composite [dict get $pair composite]
    set cell   [dict get $composite cell]
    set margin [expr {-[dict get $composite x0]}]
    set width  [dict get $composite width]
    set height [dict get $composite height]
    set stubs  [dict get $composite stubs]
    set x_left  [expr {$x_q + $margin}]
    set x_right [expr {$x_q + 2 * $width - $margin}]
    set y_upper [expr {$y_top + $height - $margin}]
    set y_lower [expr {$y_bottom - $height + $margin}]
    place_origin $cell $x_left  $y_upper v
    place_origin $cell $x_right $y_upper 180
    place_origin $cell $x_left  $y_lower 0
    place_origin $cell $x_right $y_lower h

    set p [dict get $pair p]
    set n [dict get $pair n]
    set ends {}
    foreach {corner x_origin sign element} [list upper $x_left 1 $p upper $x_right -1 $n \
                                                 lower $x_left 1 $n lower $x_right -1 $p] {
        if {$corner eq "upper"} {
            set roles [dict create ndrain VDD ngate VGP pdrain [dict get $element out] \
                pgate [dict get $element in] vss VSS_t]
        } else {
            set roles [dict create ndrain [dict get $element out] ngate [dict get $element in] \
                pdrain VSS_b pgate VGN vss VSS_b]
        }
        dict for {stub net} $roles {
            lappend ends [list $net [expr {$x_origin + $sign * [dict get $stubs $stub]}] \
                $corner [expr {$stub eq "vss"}]]
        }
    }
    return $ends
}

# Track key of a net in a row: its own state, the input, a neighbour left
# of the axis (the state above) or right of it (the state below), or a
# global.
proc track_key {net x own above below} {
    if {$net in {VDD VGP VSS_t VSS_b VGN}} { return $net }
    dict for {suffix name} [state_nets $own] {
        if {$net eq $name} { return own_$suffix }
    }
    if {$net eq "INP"} { return in_p }
    if {$net eq "INN"} { return in_n }
    set neighbour [expr {$x < 0 ? $above : $below}]
    set side [expr {$x < 0 ? "left" : "right"}]
    if {$neighbour ne ""} {
        set nets [state_nets $neighbour]
        if {$net eq [dict get $nets p]} { return nbr_p:$side }
        if {$net eq [dict get $nets n]} { return nbr_n:$side }
    }
    error "volgmlp_core.tcl: $net has no track in the $own row at x = $x"
}

# Adds a point at x to the track of one key at height y
proc track_point {tracks key y x} {
    set points {}
    if {[dict exists $tracks $key]} {
        set points [dict get $tracks $key points]
    }
    lappend points $x
    dict set tracks $key y $y
    dict set tracks $key points $points
    return $tracks
}

# Extends the shorter of a P and an N track at its free end to the
# length of the other, so that both sides carry the same wire.
proc balance_tracks {row_tracks key_p key_n free_p free_n} {
    if {![dict exists $row_tracks $key_p] && ![dict exists $row_tracks $key_n]} {
        return $row_tracks
    }
    foreach key [list $key_p $key_n] {
        if {![dict exists $row_tracks $key]} {
            error "volgmlp_core.tcl: track $key has no partner"
        }
    }
    set lengths {}
    foreach key [list $key_p $key_n] {
        set points [dict get $row_tracks $key points]
        lappend lengths [expr {[tcl::mathfunc::max {*}$points] - [tcl::mathfunc::min {*}$points]}]
    }
    lassign $lengths length_p length_n
    set short [expr {$length_p < $length_n ? $key_p : $key_n}]
    set free  [expr {$length_p < $length_n ? $free_p : $free_n}]
    set extra [expr {abs($length_p - $length_n)}]
    set points [dict get $row_tracks $short points]
    if {$free eq "min"} {
        lappend points [expr {[tcl::mathfunc::min {*}$points] - $extra}]
    } else {
        lappend points [expr {[tcl::mathfunc::max {*}$points] + $extra}]
    }
    dict set row_tracks $short points $points
    return $row_tracks
}

# ============================================================================
# Capacitor arrays
# ============================================================================
#
# Each bank and bridge is one block of unit plates in which its C and 3C
# plates share one centroid, drawn from the pattern table below: rows from
# the top, columns from the core's axis outward, F a fixed plate, S a
# switched one, d a dummy on VSS, X and Y dummies on a bridge's fixed and
# switched bottom nets. Every dummy has its two plates shorted. Lower-case
# dummies are small plates: the kit's recommended MIM total for a chip
# (MIM.gR) leaves too little area for full-size ones everywhere. A ring of
# small dummies surrounds every block.
# Bottom plates of one net join by short Metal5 bridges between neighbours,
# so no wire runs under a plate of another net, and top plates of one net
# join by a TopMetal2 track along each row. The blocks of one side form one
# cell, which is placed once on each side of the axis.

set field_pitch 28.0
set dummy_side  6.0
set patterns [dict create \
    xc1  {dFSFSdSSFSS SSSSSFSSSSd dSFSSSSFSFd} \
    xcl2 {FSdSS SSFSd dSSSF} \
    xc3  {FSSFSSdSFSFSS SSSSSSFSSSSSd dSFSFSSSSFSSF} \
    xcl4 {SFSSFd SSSSSS dFSSFS} \
    xc5  {dFSFSdSSFSS SSSSSFSSSSd dSFSSSSFSFd} \
    xc2  {SSS FxF SSS} \
    xc4  {ySy XFS Syy}]

# States of the bands from the top, and the blocks of each
set band_plan {V1 {xc1} I2 {xcl2 xc2} V3 {xc3} I4 {xcl4 xc4} V5 {xc5}}


# Bottom-plate net of each class of cell
proc bottom_class {kind class} {
    if {$kind eq "cap_bank"} {
        return [dict get {F ground d ground S switched} $class]
    }
    return [dict get {F fixed X fixed x fixed S switched Y switched y switched} $class]
}

proc is_small {class} {
    expr {$class in {d x y}}
}

# Groups of 4-connected cells with the same bottom net, as {net cells}
proc bottom_groups {kind cells} {
    set seen [dict create]
    set groups {}
    dict for {cell class} $cells {
        if {[dict exists $seen $cell]} { continue }
        set net [bottom_class $kind $class]
        set group {}
        set queue [list $cell]
        dict set seen $cell 1
        while {[llength $queue] > 0} {
            set queue [lassign $queue current]
            lappend group $current
            lassign $current i j
            foreach next [list [list [expr {$i + 1}] $j] [list [expr {$i - 1}] $j] \
                               [list $i [expr {$j + 1}]] [list $i [expr {$j - 1}]]] {
                if {![dict exists $cells $next] || [dict exists $seen $next]} { continue }
                if {[bottom_class $kind [dict get $cells $next]] ne $net} { continue }
                dict set seen $next 1
                lappend queue $next
            }
        }
        lappend groups [list $net $group]
    }
    return $groups
}

# Reads a block's pattern and checks its counts, its centroids and the
# Metal5 paths of its bottom nets; returns the cells as {i j} -> class
# with i counted outward and j downward, and the cells that the bottom
# nets leave from.
proc read_pattern {block rows} {
    set name  [dict get $block name]
    set kind  [dict get $block kind]
    set allowed [expr {$kind eq "cap_bank" ? "FSd" : "FSXYxy"}]
    set columns [string length [lindex $rows 0]]
    set count [llength $rows]
    set middle [expr {($count - 1) / 2}]
    if {$count % 2 == 0} {
        error "volgmlp_core.tcl: the pattern of $name has no middle row"
    }
    set cells [dict create]
    for {set j 0} {$j < $count} {incr j} {
        set row [lindex $rows $j]
        if {[string length $row] != $columns} {
            error "volgmlp_core.tcl: the rows of the $name pattern differ in length"
        }
        for {set i 0} {$i < $columns} {incr i} {
            set class [string index $row $i]
            if {[string first $class $allowed] < 0} {
                error "volgmlp_core.tcl: the $name pattern holds '$class', not one of $allowed"
            }
            dict set cells [list $i $j] $class
        }
    }

    # Counts and centroids
    foreach {class key} {F fixed_count S switched_count} {
        set n 0
        set sx 0.0
        set sy 0.0
        dict for {cell value} $cells {
            if {$value ne $class} { continue }
            incr n
            set sx [expr {$sx + [lindex $cell 0] - ($columns - 1) / 2.0}]
            set sy [expr {$sy + [lindex $cell 1] - ($count - 1) / 2.0}]
        }
        if {$n != [dict get $block $key]} {
            error "volgmlp_core.tcl: the $name pattern holds $n $class plates, the schematic [dict get $block $key]"
        }
        if {abs($sx) > 1e-9 || abs($sy) > 1e-9} {
            error "volgmlp_core.tcl: the $class plates of $name are off the centre by ($sx, $sy)"
        }
    }

    # Bottom nets: VSS groups reach the ring, each other group leaves the
    # block through a full-size plate of the inner column
    set exits [dict create]
    set groups [bottom_groups $kind $cells]
    set switched_groups 0
    foreach item $groups {
        lassign $item net group
        set inner {}
        foreach cell [lsort -integer -index 1 $group] {
            if {[lindex $cell 0] == 0 && ![is_small [dict get $cells $cell]]} { lappend inner $cell }
        }
        switch -- $net {
            ground {
                set edge 0
                foreach cell $group {
                    lassign $cell i j
                    if {$i == 0 || $j == 0 || $i == $columns - 1 || $j == $count - 1} { set edge 1 }
                }
                if {!$edge} {
                    error "volgmlp_core.tcl: the VSS plates of $name at [lindex $group 0] reach no ring"
                }
            }
            switched {
                incr switched_groups
                if {$kind eq "cap_bank"} {
                    if {[list 0 $middle] ni $inner} {
                        error "volgmlp_core.tcl: the switched plates of $name do not reach the middle of the inner column"
                    }
                    dict lappend exits switched [list 0 $middle]
                } else {
                    set outside [lsearch -all -inline -not -index 1 $inner $middle]
                    if {[llength $outside] == 0} {
                        error "volgmlp_core.tcl: a switched group of $name has no exit above or below the middle row"
                    }
                    dict lappend exits switched [lindex $outside 0]
                }
            }
            fixed {
                if {[dict exists $exits fixed] || [list 0 $middle] ni $inner} {
                    error "volgmlp_core.tcl: the fixed bottom plates of $name do not form one group through the middle of the inner column"
                }
                dict set exits fixed [list [list 0 $middle]]
            }
        }
    }
    if {$kind eq "cap_bank" && $switched_groups != 1} {
        error "volgmlp_core.tcl: the switched plates of $name form $switched_groups groups, not one"
    }
    if {$kind eq "cap_bridge"} {
        dict for {cell class} $cells {
            if {$class eq "F" && [lindex $cell 1] != $middle} {
                error "volgmlp_core.tcl: a fixed plate of $name lies off its middle row"
            }
        }
        if {[string first S [lindex $rows 0]] < 0} {
            error "volgmlp_core.tcl: the top row of $name holds no switched plate"
        }
    }
    dict create cells $cells columns $columns rows $count middle $middle exits $exits
}

# Small dummy with its top plate shorted to the bottom one by a TopVia1
# tab on its outer side
proc small_dummy {} {
    global dummy_side
    set name dummy_tied
    if {$name in [cellname list allcells]} {
        return $name
    }
    set mim [generated cap_cmim w $dummy_side l $dummy_side]
    set parent [cellname list window]
    load $name -silent
    set half [expr {$dummy_side / 2.0 + 0.6}]
    place $mim [expr {-$half}] [expr {-$half}]
    rect metal5 [expr {$half - 0.6}] -1.0 [expr {$half + 3.0}] 1.0
    rect metal6 [expr {$dummy_side / 2.0 - 1.0}] -1.0 [expr {$half + 3.0}] 1.0
    square via5 [expr {$half + 2.0}] 0.0 0.31
    load $parent
    return $name
}

# Plate of one cell at (x, y); returns the half side of its Metal5.
proc draw_plate {class side x y} {
    global mim_area dummy_side
    if {[is_small $class]} {
        place_origin [small_dummy] $x $y
        dict set mim_area dummy [expr {[dict get $mim_area dummy] + $dummy_side * $dummy_side}]
        return [expr {$dummy_side / 2.0 + 0.6}]
    }
    set half [expr {$side / 2.0}]
    place [generated cap_cmim w $side l $side] [expr {$x - $half - 0.6}] [expr {$y - $half - 0.6}]
    set kind [expr {$class in {F S} ? "plates" : "dummy"}]
    dict set mim_area $kind [expr {[dict get $mim_area $kind] + $side * $side}]
    return [expr {$half + 0.6}]
}

# Metal5 between two neighbouring plates, on the line through both centres
proc plate_bridge {x1 y1 half1 x2 y2 half2} {
    if {abs($y1 - $y2) < 1e-6} {
        set left  [expr {min($x1 + $half1, $x2 + $half2)}]
        set right [expr {max($x1 - $half1, $x2 - $half2)}]
        rect metal5 [expr {$left - 0.5}] [expr {$y1 - 1.0}] [expr {$right + 0.5}] [expr {$y1 + 1.0}]
    } else {
        set low  [expr {min($y1 + $half1, $y2 + $half2)}]
        set high [expr {max($y1 - $half1, $y2 - $half2)}]
        rect metal5 [expr {$x1 - 1.0}] [expr {$low - 0.5}] [expr {$x1 + 1.0}] [expr {$high + 0.5}]
    }
}

# TopVia1 tab that shorts a full-size dummy's plates, over the Metal5
# bridge to a neighbour (dx, dy) on the same bottom net
proc dummy_tab {x y side dx dy} {
    set edge [expr {$side / 2.0}]
    set near [expr {$edge - 1.0}]
    set far  [expr {$edge + 2.5}]
    set via  [expr {$edge + 1.6}]
    if {$dx != 0} {
        rect metal6 [expr {$x + $dx * $near}] [expr {$y - 1.0}] [expr {$x + $dx * $far}] [expr {$y + 1.0}]
        square via5 [expr {$x + $dx * $via}] $y 0.31
    } else {
        rect metal6 [expr {$x - 1.0}] [expr {$y + $dy * $near}] [expr {$x + 1.0}] [expr {$y + $dy * $far}]
        square via5 $x [expr {$y + $dy * $via}] 0.31
    }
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
        set ay [grid [expr {$yc - $wf / 2.0}]]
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
# One side of the capacitor arrays
# ============================================================================
#
# Drawn for the N side, right of the axis; the P side is its mirror image.
# From the axis outward: the switch column with its global lines, then
# ring column 0 and the blocks of each band, a bridge behind its band's
# bank with its switches in a slot between the two.

proc field_x {column} {
    global x_column0 field_pitch
    expr {$x_column0 + $column * $field_pitch}
}

proc field_y {row} {
    global field_top field_pitch
    expr {$field_top - $row * $field_pitch}
}

proc draw_half {} {
    global band_plan patterns blocks_by_name x_trunk_switch y_bus field_rows

    # Blocks, slots and rings on the grid
    set grid_cells [dict create]
    set slots [dict create]
    set placed {}
    set band 0
    foreach {state names} $band_plan {
        set row0 [expr {4 * $band + 1}]
        set column 1
        set bank_end ""
        foreach name $names {
            set block [dict get $blocks_by_name ${name}_n]
            set shape [read_pattern $block [dict get $patterns $name]]
            if {[dict get $block kind] eq "cap_bank"} {
                if {[dict get $block fixed_top] ne "${state}N"} {
                    error "volgmlp_core.tcl: the bank $name stands in the band of $state but holds [dict get $block fixed_top]"
                }
            } else {
                set joined [list [lindex $band_plan [expr {2 * $band - 2}]]N [lindex $band_plan [expr {2 * $band + 2}]]N]
                if {$bank_end eq "" || [list [dict get $block fixed_top] [dict get $block fixed_bottom]] ne $joined} {
                    error "volgmlp_core.tcl: the bridge $name does not join the bands on either side of its own"
                }
                foreach slot_column [list $column [expr {$column + 1}]] {
                    for {set r $row0} {$r < $row0 + 3} {incr r} {
                        dict set slots [list $slot_column $r] 1
                    }
                }
                set column [expr {$column + 3}]
            }
            dict for {cell class} [dict get $shape cells] {
                lassign $cell i j
                dict set grid_cells [list [expr {$column + $i}] [expr {$row0 + $j}]] $class
            }
            lappend placed [dict create name $name block $block shape $shape band $band \
                column $column row0 $row0 bank_end $bank_end]
            set column [expr {$column + [dict get $shape columns]}]
            if {[dict get $block kind] eq "cap_bank"} { set bank_end $column }
            incr column
        }
        incr band
    }
    set ring [dict create]
    dict for {cell value} $grid_cells {
        lassign $cell c r
        foreach dc {-1 0 1} {
            foreach dr {-1 0 1} {
                set next [list [expr {$c + $dc}] [expr {$r + $dr}]]
                if {[dict exists $grid_cells $next] || [dict exists $slots $next]} { continue }
                dict set ring $next 1
            }
        }
    }

    # Ring dummies, each tied to the VSS grid on Metal2 below it
    dict for {cell value} $ring {
        lassign $cell c r
        draw_plate d 0 [field_x $c] [field_y $r]
        stack [field_x $c] [field_y $r] 2 5
    }
    dict for {cell value} $ring {
        lassign $cell c r
        if {[dict exists $ring [list [expr {$c + 1}] $r]]} {
            hwire metal2 [field_y $r] [field_x $c] [field_x [expr {$c + 1}]] 0.4
        }
        if {[dict exists $ring [list $c [expr {$r + 1}]]]} {
            vwire metal2 [field_x $c] [field_y $r] [field_y [expr {$r + 1}]] 0.4
        }
        if {$c == 0 && $r % 4 == 0} {
            hwire metal2 [field_y $r] [dict get $x_trunk_switch VSS] [field_x 0] 0.4
            stack [dict get $x_trunk_switch VSS] [field_y $r] 2 3
        }
    }

    foreach item $placed {
        draw_block $item
    }

    # Global lines of the switch column, up to their bus tracks
    dict for {net x} $x_trunk_switch {
        vwire metal3 $x [expr {[field_y [expr {$field_rows - 1}]] - 10.0}] [dict get $y_bus $net] 0.8
    }
}

# Centre of cell (i, j) of a placed block
proc cell_x {item i} { field_x [expr {[dict get $item column] + $i}] }
proc cell_y {item j} { field_y [expr {[dict get $item row0] + $j}] }

# Plates and Metal5 bridges of one placed block, then its wiring
proc draw_block {item} {
    global field_pitch dummy_side
    set block  [dict get $item block]
    set shape  [dict get $item shape]
    set kind   [dict get $block kind]
    set cells  [dict get $shape cells]
    set columns [dict get $shape columns]
    set rows   [dict get $shape rows]

    # Plates
    set halves [dict create]
    dict for {cell class} $cells {
        lassign $cell i j
        set side [dict get $block [expr {$class eq "F" ? "fixed_side" : "switched_side"}]]
        dict set halves $cell [draw_plate $class $side [cell_x $item $i] [cell_y $item $j]]
    }

    # Metal5 between neighbours on one bottom net, and from plates on VSS
    # at the block's edge to the ring
    set ring_half [expr {$dummy_side / 2.0 + 0.6}]
    dict for {cell class} $cells {
        lassign $cell i j
        set x [cell_x $item $i]
        set y [cell_y $item $j]
        set net [bottom_class $kind $class]
        foreach next [list [list [expr {$i + 1}] $j] [list $i [expr {$j + 1}]]] {
            if {![dict exists $cells $next]} { continue }
            if {[bottom_class $kind [dict get $cells $next]] ne $net} { continue }
            lassign $next ni nj
            plate_bridge $x $y [dict get $halves $cell] \
                [cell_x $item $ni] [cell_y $item $nj] [dict get $halves $next]
        }
        # Shorting tab of a full-size dummy, toward a neighbour on its net
        if {$class in {X Y}} {
            set tab ""
            foreach {di dj} {1 0 -1 0 0 1 0 -1} {
                set next [list [expr {$i + $di}] [expr {$j + $dj}]]
                if {[dict exists $cells $next] && [bottom_class $kind [dict get $cells $next]] eq $net} {
                    set tab [list $di [expr {-$dj}]]
                    break
                }
            }
            if {$tab eq ""} {
                error "volgmlp_core.tcl: the dummy $cell of [dict get $block name] has no neighbour on its net"
            }
            dummy_tab $x $y [dict get $block switched_side] {*}$tab
        }
        if {$net ne "ground"} { continue }
        set half [dict get $halves $cell]
        if {$j == 0} {
            plate_bridge $x $y $half $x [expr {$y + $field_pitch}] $ring_half
        } elseif {$j == $rows - 1} {
            plate_bridge $x $y $half $x [expr {$y - $field_pitch}] $ring_half
        } elseif {$i == 0} {
            plate_bridge $x $y $half [expr {$x - $field_pitch}] $y $ring_half
        } elseif {$i == $columns - 1} {
            plate_bridge $x $y $half [expr {$x + $field_pitch}] $y $ring_half
        }
    }

    if {$kind eq "cap_bank"} {
        draw_bank_wiring $item $halves
    } else {
        draw_bridge_wiring $item $halves
    }
}

# ----------------------------------------------------------------------------
# Bank: top plates to the state's track, bottom plates to the range switch
# ----------------------------------------------------------------------------

# Bottom net's exit, above the ring dummy of column 0
set exit_rise 9.0

proc draw_bank_wiring {item halves} {
    global x_stack own_half x_switch x_trunk_switch exit_rise
    set block [dict get $item block]
    set shape [dict get $item shape]
    set cells [dict get $shape cells]
    set rows  [dict get $shape rows]
    set y_mid [cell_y $item [dict get $shape middle]]

    # TopMetal2 along each row, joined at the inner edge, out to the axis
    set x_join [expr {[cell_x $item 0] - 8.0}]
    set y_low  $y_mid
    set y_high $y_mid
    for {set j 0} {$j < $rows} {incr j} {
        set y [cell_y $item $j]
        set x_end ""
        dict for {cell class} $cells {
            if {[lindex $cell 1] != $j || $class ni {F S}} { continue }
            set x [cell_x $item [lindex $cell 0]]
            stack $x $y 6 7
            if {$x_end eq "" || $x > $x_end} { set x_end $x }
        }
        if {$x_end eq ""} { continue }
        hwire metal7 $y $x_join $x_end 2.0
        set y_low  [expr {min($y_low, $y)}]
        set y_high [expr {max($y_high, $y)}]
    }
    vwire metal7 $x_join $y_low $y_high 2.0
    hwire metal7 $y_mid $x_stack $x_join 2.0
    set half [lindex $own_half [dict get $item band]]
    vwire metal7 $x_stack [expr {$y_mid - $half}] [expr {$y_mid + $half}] 2.0

    # Range switch, its drain on the line of the bottom net's exit
    set y_exit [expr {$y_mid + $exit_rise}]
    set y_switch [expr {$y_exit + 6.475}]
    set tracks [draw_switches $block $x_switch $y_switch]
    set bottom [dict get $block switched_bottom]
    if {abs([lindex [dict get $tracks $bottom] 0] - $y_exit) > 1e-6} {
        error "volgmlp_core.tcl: the drain track of [dict get $block name] misses its exit"
    }
    set x_exit [expr {[field_x 0] - 16.0}]
    dict for {net track} $tracks {
        lassign $track y low high
        if {$net eq $bottom} {
            # The drain track runs on to the row's last finger, which the
            # wide switches of the larger banks place beyond the exit.
            hwire metal2 $y $low [expr {max($high, $x_exit)}] 0.4
            stack $x_exit $y 2 5
            set x_plate [expr {[cell_x $item 0] - [dict get $halves [list 0 [dict get $shape middle]]]}]
            rect metal5 [expr {$x_exit - 0.5}] [expr {$y - 1.0}] [expr {$x_plate + 0.5}] [expr {$y + 1.0}]
        } elseif {[dict exists $x_trunk_switch $net]} {
            set x_trunk [dict get $x_trunk_switch $net]
            hwire metal2 $y $x_trunk $high 0.4
            stack $x_trunk $y 2 3
        } else {
            error "volgmlp_core.tcl: the bank switch net $net has no route"
        }
    }
}

# ----------------------------------------------------------------------------
# Bridge: plates to the slot, fixed plates linked to the banks above and below
# ----------------------------------------------------------------------------

set bridge_offset 4.5

proc draw_bridge_wiring {item halves} {
    global field_pitch x_trunk_switch exit_rise bridge_offset band_plan
    set block [dict get $item block]
    set shape [dict get $item shape]
    set cells [dict get $shape cells]
    set rows  [dict get $shape rows]
    set columns [dict get $shape columns]
    set middle [dict get $shape middle]
    set y_mid [cell_y $item $middle]
    set band  [dict get $item band]

    # Exit lines in the slot, from the bridge inward
    set x_ring [field_x [expr {[dict get $item column] - 1}]]
    set x_bank_ring [field_x [dict get $item bank_end]]
    set u [dict create switched_bottom [expr {$x_ring - 15.0}] switched_top [expr {$x_ring - 19.0}] \
                       fixed_top [expr {$x_ring - 23.0}] fixed_bottom [expr {$x_ring - 27.0}]]

    # Fixed top plates: one track on the middle row, linked up to the bank above
    set y_fixed_top [expr {$y_mid + $bridge_offset}]
    set x_end ""
    dict for {cell class} $cells {
        if {$class ne "F"} { continue }
        set x [cell_x $item [lindex $cell 0]]
        stack $x $y_fixed_top 6 7
        if {$x_end eq "" || $x > $x_end} { set x_end $x }
    }
    set x_fixed_top [dict get $u fixed_top]
    hwire metal7 $y_fixed_top $x_fixed_top $x_end 2.0
    stack $x_fixed_top $y_fixed_top 3 7
    vwire metal7 $x_fixed_top $y_fixed_top [field_y [expr {4 * $band - 1}]] 2.0

    # Switched top plates: a track on each row, joined at the outer edge,
    # out along the top row
    set x_join [expr {[cell_x $item [expr {$columns - 1}]] + 8.0}]
    set y_joined {}
    for {set j 0} {$j < $rows} {incr j} {
        set y [expr {[cell_y $item $j] - $bridge_offset}]
        set x_start ""
        dict for {cell class} $cells {
            if {[lindex $cell 1] != $j || $class ne "S"} { continue }
            set x [cell_x $item [lindex $cell 0]]
            stack $x $y 6 7
            if {$x_start eq "" || $x < $x_start} { set x_start $x }
        }
        if {$x_start eq ""} { continue }
        if {$j == 0} { set x_start [dict get $u switched_top] }
        hwire metal7 $y $x_start $x_join 2.0
        lappend y_joined $y
    }
    vwire metal7 $x_join [tcl::mathfunc::min {*}$y_joined] [tcl::mathfunc::max {*}$y_joined] 2.0
    set y_switched_top [expr {[cell_y $item 0] - $bridge_offset}]
    stack [dict get $u switched_top] $y_switched_top 3 7

    # Fixed bottom plates: Metal5 out of the middle row, linked down to the
    # bank below
    set y_fixed_bottom [expr {$y_mid + $exit_rise}]
    set x_fixed_bottom [dict get $u fixed_bottom]
    set x_plate [expr {[cell_x $item 0] - [dict get $halves [list 0 $middle]]}]
    rect metal5 [expr {$x_fixed_bottom - 0.5}] [expr {$y_fixed_bottom - 1.0}] \
                [expr {$x_plate + 0.5}] [expr {$y_fixed_bottom + 1.0}]
    stack $x_fixed_bottom $y_fixed_bottom 3 7
    vwire metal7 $x_fixed_bottom $y_fixed_bottom [field_y [expr {4 * $band + 5}]] 2.0

    # Switched bottom plates: Metal5 out of each group
    set x_switched_bottom [dict get $u switched_bottom]
    set y_switched_bottom {}
    foreach cell [dict get $shape exits switched] {
        set y [expr {[cell_y $item [lindex $cell 1]] + $exit_rise}]
        set x_plate [expr {[cell_x $item 0] - [dict get $halves $cell]}]
        rect metal5 [expr {$x_switched_bottom - 0.5}] [expr {$y - 1.0}] [expr {$x_plate + 0.5}] [expr {$y + 1.0}]
        stack $x_switched_bottom $y 3 5
        lappend y_switched_bottom $y
    }

    # Switches in the slot
    set x_devices [expr {$x_bank_ring + 22.0}]
    set y_switch [expr {$y_mid - 6.0}]
    if {$x_devices + [switch_row_width $block] + 1.0 > $x_fixed_bottom - 1.5} {
        error "volgmlp_core.tcl: the switches of [dict get $block name] do not fit their slot"
    }
    set tracks [draw_switches $block $x_devices $y_switch]
    set roles [dict create [dict get $block fixed_top] fixed_top [dict get $block fixed_bottom] fixed_bottom \
        [dict get $block switched_top] switched_top [dict get $block switched_bottom] switched_bottom]
    set ends [dict create fixed_top $y_fixed_top fixed_bottom $y_fixed_bottom switched_top $y_switched_top]
    set y_separator [field_y [expr {4 * $band}]]
    set drops {RANGE_H RANGE_L AGND VDD}
    dict for {net track} $tracks {
        lassign $track y low high
        if {[dict exists $roles $net]} {
            set role [dict get $roles $net]
            set x [dict get $u $role]
            hwire metal2 $y $low $x 0.4
            stack $x $y 2 3
            if {$role eq "switched_bottom"} {
                set span [concat $y_switched_bottom $y]
                vwire metal3 $x [tcl::mathfunc::min {*}$span] [tcl::mathfunc::max {*}$span] 0.4
            } else {
                vwire metal3 $x $y [dict get $ends $role] 0.4
            }
        } elseif {$net eq "VSS"} {
            hwire metal2 $y $x_bank_ring $high 0.4
        } elseif {$net in $drops} {
            # Lines from the switch column along the separator row above;
            # the lowest line turns down first, so none crosses another.
            set k [lsearch $drops $net]
            set x [expr {$x_bank_ring + 15.0 + 2.0 * $k}]
            set y_line [expr {$y_separator - 7.5 + 1.5 * $k}]
            hwire metal2 $y $x $high 0.4
            stack $x $y 2 4
            vwire metal4 $x $y $y_line 0.4
            hwire metal4 $y_line [dict get $x_trunk_switch $net] $x 0.4
            stack [dict get $x_trunk_switch $net] $y_line 3 4
        } else {
            error "volgmlp_core.tcl: the bridge switch net $net has no route"
        }
    }
}

# ============================================================================
# Core
# ============================================================================

load volgmlp_core -silent
set mim_area [dict create plates 0.0 dummy 0.0 balance 0.0]

# ----------------------------------------------------------------------------
# Composites of every pair
# ----------------------------------------------------------------------------
set frame {0 0 0 0}
dict for {key pair} $pairs {
    lassign [dict get $pair p sizes] w1 l1 w2 l2 w3 l3 w4 l4
    set frame [lmap old $frame new [list [expr {max($w1, $w3)}] [expr {max($l1, $l3)}] \
        [expr {max($w2, $w4)}] [expr {max($l2, $l4)}]] {expr {max($old, $new)}}]
}
dict for {key pair} $pairs {
    lassign [dict get $pair p sizes] w1 l1 w2 l2 w3 l3 w4 l4 cbal1 cbal2
    if {$w1 != $w3 || $l1 != $l3 || $w2 != $w4 || $l2 != $l4 || $cbal1 != $cbal2} {
        error "volgmlp_core.tcl: the two composites of $key differ, which one cell cannot draw"
    }
    dict set pairs $key composite [composite $w1 $l1 $w2 $l2 $cbal1]
    dict set mim_area balance [expr {[dict get $mim_area balance] + 4 * $cbal1 * $cbal1}]
}
set widths [lsort -unique [lmap key [dict keys $pairs] {dict get $pairs $key composite width}]]
if {[llength $widths] != 1} {
    error "volgmlp_core.tcl: the composites differ in outline ($widths)"
}
set quad_width [expr {2 * [lindex $widths 0]}]
set composite_height [dict get [lindex [dict values $pairs] 0] composite height]

set placed_pairs {}
dict for {state sides} $row_plan {
    foreach side $sides {
        foreach key $side {
            if {![dict exists $pairs $key]} {
                error "volgmlp_core.tcl: the row plan names $key, which the schematic lacks"
            }
            if {$key in $placed_pairs} {
                error "volgmlp_core.tcl: the row plan places $key twice"
            }
            lappend placed_pairs $key
        }
    }
}
foreach key [dict keys $pairs] {
    if {$key ni $placed_pairs} {
        error "volgmlp_core.tcl: the row plan leaves out $key"
    }
}

# ----------------------------------------------------------------------------
# Floor plan
# ----------------------------------------------------------------------------
# From the axis outward: the rows, the centre lines of VSS, VGN, VGP and
# VDD, the stacks where each state's track rises to TopMetal2, the global
# lines of the switch column, the bank switches and ring column 0.
set per_side 0
dict for {state sides} $row_plan {
    foreach side $sides { set per_side [expr {max($per_side, [llength $side])}] }
}
set x_rows [expr {$corridor_half + $per_side * $quad_width}]
set x_trunk_centre [dict create VSS [expr {$x_rows + 3.0}] VGN [expr {$x_rows + 5.0}] \
                                VGP [expr {$x_rows + 7.0}] VDD [expr {$x_rows + 9.0}]]
set x_stack [expr {$x_rows + 14.0}]
set x_trunk_switch [dict create RANGE_H [expr {$x_rows + 20.0}] RANGE_L [expr {$x_rows + 22.0}] \
    AGND [expr {$x_rows + 24.0}] VDD [expr {$x_rows + 26.0}] VSS [expr {$x_rows + 28.0}]]
set x_switch [expr {$x_rows + 32.0}]
set x_column0 [expr {$x_rows + 58.0}]
set field_rows [expr {4 * [llength $states] + 1}]
set field_top [expr {($field_rows - 1) / 2.0 * $field_pitch}]

# ----------------------------------------------------------------------------
# Rows, their stubs and track points
# ----------------------------------------------------------------------------
set rows {}
set wells {}
for {set k 0} {$k < [llength $states]} {incr k} {
    set state [lindex $states $k]
    set above [expr {$k > 0 ? [lindex $states [expr {$k - 1}]] : ""}]
    set below [expr {$k < [llength $states] - 1 ? [lindex $states [expr {$k + 1}]] : ""}]
    lassign [dict get $row_plan $state] left right
    set with_input [expr {"xin_a" in [concat $left $right]}]
    set layout [channel_layout $with_input [expr {$k % 2}] [field_y [expr {4 * $k + 2}]]]
    set heights [dict get $layout heights]
    set y_top [dict get $layout top]
    set y_bottom [dict get $layout bottom]

    set tracks [dict create]
    set quads {}
    foreach key $left index [lsearch -all $left *] {
        lappend quads $key [expr {-$corridor_half - ($index + 1) * $quad_width}]
    }
    foreach key $right index [lsearch -all $right *] {
        lappend quads $key [expr {$corridor_half + $index * $quad_width}]
    }
    foreach {key x_q} $quads {
        set pair [dict get $pairs $key]
        lappend wells {*}[lrepeat 4 [dict get $pair composite ring]]
        foreach end [draw_quad $pair $x_q $y_top $y_bottom] {
            lassign $end net x corner metal4
            set track [track_key $net $x $state $above $below]
            set y [dict get $heights [lindex [split $track :] 0]]
            set y_edge [expr {$corner eq "upper" ? $y_top : $y_bottom}]
            if {$metal4} {
                vwire metal4 $x $y_edge $y 0.4
                stack $x $y 3 4
            } else {
                vwire metal2 $x $y_edge $y 0.4
                stack $x $y 2 3
            }
            set tracks [track_point $tracks $track $y $x]
        }
    }
    lappend rows [dict create state $state heights $heights tracks $tracks \
        top [expr {$y_top + $composite_height}] bottom [expr {$y_bottom - $composite_height}]]
}

proc add_point {row_index track y x} {
    global rows
    set row [lindex $rows $row_index]
    dict set row tracks [track_point [dict get $row tracks] $track $y $x]
    lset rows $row_index $row
}

proc row_y {row_index key} {
    global rows
    dict get [lindex $rows $row_index] heights $key
}

# Links through the corridor: each state down on the left, up on the right
for {set k 0} {$k < [llength $states] - 1} {incr k} {
    lassign [link_slots [lindex $states $k]] a b
    foreach suffix {p n} x [list [expr {-$a}] [expr {-$b}]] {
        set y1 [row_y $k own_$suffix]
        set y2 [row_y [expr {$k + 1}] nbr_$suffix]
        vwire metal4 $x $y2 $y1 0.4
        stack $x $y1 3 4
        stack $x $y2 3 4
        add_point $k own_$suffix $y1 $x
        add_point [expr {$k + 1}] nbr_$suffix:left $y2 $x
    }
    lassign [link_slots [lindex $states [expr {$k + 1}]]] a b
    foreach suffix {p n} x [list $a $b] {
        set y1 [row_y [expr {$k + 1}] own_$suffix]
        set y2 [row_y $k nbr_$suffix]
        vwire metal4 $x $y2 $y1 0.4
        stack $x $y1 3 4
        stack $x $y2 3 4
        add_point [expr {$k + 1}] own_$suffix $y1 $x
        add_point $k nbr_$suffix:right $y2 $x
    }
}

# Own tracks out to the arrays, globals out to the centre lines, every
# P track as long as its N partner
set labels [dict create]
for {set k 0} {$k < [llength $rows]} {incr k} {
    set row [lindex $rows $k]
    set tracks [dict get $row tracks]
    set heights [dict get $row heights]
    set tracks [track_point $tracks own_p [dict get $heights own_p] [expr {-$x_stack}]]
    set tracks [track_point $tracks own_n [dict get $heights own_n] $x_stack]
    foreach net {VDD VGP VSS_t VSS_b VGN} {
        set trunk [dict get $x_trunk_centre [expr {[string match VSS* $net] ? "VSS" : $net}]]
        set tracks [track_point $tracks $net [dict get $heights $net] [expr {-$trunk}]]
        set tracks [track_point $tracks $net [dict get $heights $net] $trunk]
        stack [expr {-$trunk}] [dict get $heights $net] 3 4
        stack $trunk [dict get $heights $net] 3 4
    }
    set tracks [balance_tracks $tracks own_p own_n max min]
    set tracks [balance_tracks $tracks own_sp own_sn min max]
    set tracks [balance_tracks $tracks in_p in_n min max]
    set tracks [balance_tracks $tracks nbr_p:left nbr_n:left min min]
    set tracks [balance_tracks $tracks nbr_p:right nbr_n:right max max]
    dict for {key track} $tracks {
        set points [dict get $track points]
        hwire metal3 [dict get $track y] [tcl::mathfunc::min {*}$points] [tcl::mathfunc::max {*}$points] 0.4
    }
    stack [expr {-$x_stack}] [dict get $heights own_p] 3 7
    stack $x_stack [dict get $heights own_n] 3 7

    # Port labels: state and sense nets at the outer ends of their tracks
    set nets [state_nets [dict get $row state]]
    foreach suffix {p sp} {
        set points [dict get $tracks own_$suffix points]
        dict set labels [dict get $nets $suffix] [list metal3 \
            [expr {[tcl::mathfunc::min {*}$points] + 0.2}] [dict get $heights own_$suffix]]
    }
    foreach suffix {n sn} {
        set points [dict get $tracks own_$suffix points]
        dict set labels [dict get $nets $suffix] [list metal3 \
            [expr {[tcl::mathfunc::max {*}$points] - 0.2}] [dict get $heights own_$suffix]]
    }
    if {[dict exists $tracks in_p]} {
        foreach suffix {p n} net {INP INN} {
            set points [dict get $tracks in_$suffix points]
            dict set labels $net [list metal3 [expr {[tcl::mathfunc::min {*}$points] + 0.2}] \
                [dict get $heights in_$suffix]]
        }
    }
    lset rows $k $row
}

# ----------------------------------------------------------------------------
# Substrate ties between the rows and their VSS
# ----------------------------------------------------------------------------
set taps [list [expr {[dict get [lindex $rows 0] top] + 3.0}]]
for {set k 0} {$k < [llength $rows] - 1} {incr k} {
    lappend taps [expr {([dict get [lindex $rows $k] bottom] + [dict get [lindex $rows [expr {$k + 1}]] top]) / 2.0}]
}
lappend taps [expr {[dict get [lindex $rows end] bottom] - 3.0}]
set x_tie [dict get $x_trunk_centre VSS]
foreach y $taps {
    box values [grid [expr {-$x_rows + 1.0}]] [grid [expr {$y - 0.15}]] \
               [grid [expr {$x_rows - 1.0}]] [grid [expr {$y + 0.15}]]
    sg13g2::hvsubconn_draw
    hwire metal1 $y [expr {-$x_tie}] $x_tie 0.3
    stack [expr {-$x_tie}] $y 1 4
    stack $x_tie $y 1 4
}

# ----------------------------------------------------------------------------
# Global bus above the core, its centre lines and the two array halves
# ----------------------------------------------------------------------------
set bus_nets {VSS VDD VGP VGN AGND RANGE_H RANGE_L}
set y_bus [dict create]
set y_bus0 [expr {max([field_y 0] + 0.5 * $field_pitch, [dict get [lindex $rows 0] top]) + 6.0}]
foreach net $bus_nets index [lsearch -all $bus_nets *] {
    dict set y_bus $net [expr {$y_bus0 + 2.0 * $index}]
}
set x_bus [expr {[dict get $x_trunk_switch VSS] + 2.0}]
foreach net $bus_nets {
    set y [dict get $y_bus $net]
    hwire metal2 $y [expr {-$x_bus}] $x_bus 0.6
    dict set labels $net [list metal2 [expr {-$x_bus + 0.2}] $y]
}
dict for {net x} $x_trunk_centre {
    foreach side {-1 1} {
        vwire metal4 [expr {$side * $x}] [expr {[lindex $taps end] - 1.0}] [dict get $y_bus $net] 0.8
        stack [expr {$side * $x}] [dict get $y_bus $net] 2 4
    }
}
dict for {net x} $x_trunk_switch {
    foreach side {-1 1} {
        stack [expr {$side * $x}] [dict get $y_bus $net] 2 3
    }
}

if {[lmap {state names} $band_plan {set state}] ne $states} {
    error "volgmlp_core.tcl: the bands of the arrays and the rows differ in order"
}
set blocks_by_name [dict create]
foreach block $blocks {
    dict set blocks_by_name [dict get $block name] $block
}
foreach base {xc1 xcl2 xc3 xcl4 xc5 xc2 xc4} {
    foreach key {kind fixed_count switched_count fixed_side switched_side} {
        if {[dict get $blocks_by_name ${base}_p $key] ne [dict get $blocks_by_name ${base}_n $key]} {
            error "volgmlp_core.tcl: the P and N blocks of $base differ in $key"
        }
    }
}
set own_half [lmap k [lsearch -all $states *] {expr {([row_y $k own_p] - [row_y $k own_n]) / 2.0}}]
load array_half -silent
draw_half
load volgmlp_core
foreach key {plates dummy} {
    dict set mim_area $key [expr {2 * [dict get $mim_area $key]}]
}
place_origin array_half 0 0 0
place_origin array_half 0 0 h

# ----------------------------------------------------------------------------
# Port labels, in the order of the .subckt line
# ----------------------------------------------------------------------------
set index 1
foreach port $ports {
    if {![dict exists $labels $port]} {
        error "volgmlp_core.tcl: the port $port has no label"
    }
    lassign [dict get $labels $port] layer x y
    pin $layer $x $y $port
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

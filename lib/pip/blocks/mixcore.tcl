# Mixer core: the eight switches, the BB capacitors and Rp.

namespace eval pip {
    variable sizes {1 5}
}

# On SG13G2 five 2.55 um fingers keep Rsw just above 50 ohm at tt, Rp is two rsil segments of
# 2 by 34.5 um, and one cap_cmim a node sets the baseband pole near 27 MHz (doc/mixcore_ihp.md).
proc pip::mixcore_params {size} {
    if {[kit] eq "ihp"} {
        set side [expr {$size >= 5 ? 30.0 : 24.0}]
        return [dict create units $size w 2.55 l 0.13 dummies 2 cap_w $side cap_l $side cap_units 1 \
                    rp 62.03]
    }
    return [dict create units $size w 3.0 l 0.15 dummies 2 cap_w 30.0 cap_l 30.0 cap_units 3 rp 54]
}

proc pip::mixcore_ports {} {
    set ports RF
    for {set k 0} {$k < 8} {incr k} {lappend ports LO$k}
    for {set k 0} {$k < 8} {incr k} {lappend ports BB$k}
    lappend ports VSS
    return $ports
}

# RF and LO of switch k at (x, switch_y): via arrays over the A strap with metal 3 up to the
# RF bus, and the gate bar up to the top edge on metal 2.
proc pip::mixcore_rf_lo {switch k x switch_y rf_y lo_top} {
    set ports [mixcore_ports]
    set edge [rule via_edge]
    lassign [dict get $switch straps A] ax1 ax2 ay1 ay2
    set plate [list [expr {$x + $ax1 + $edge}] [expr {$switch_y + $ay1 + $edge}] \
                    [expr {$x + $ax2 - $edge}] [expr {$switch_y + $ay2 - $edge}]]
    via_plate m2 m3 {*}$plate
    paint m3 [expr {$x + $ax1}] [expr {$switch_y + $ay1}] [expr {$x + $ax2}] $rf_y

    lassign [dict get $switch gate] gx1 gy1 gx2 gy2
    set gx [expr {$x + ($gx1 + $gx2) / 2.0}]
    set gy [expr {$switch_y + ($gy1 + $gy2) / 2.0}]
    riser m1 m2 $gx $gy $lo_top 0.2
    label LO$k m2 [expr {$gx - 0.1}] [expr {$lo_top - 0.3}] [expr {$gx + 0.1}] [expr {$lo_top - 0.1}] [expr {[lsearch $ports LO$k] + 1}]
}

# Rp of the given value placed left of the first capacitor, its top 2 um under the RF bus;
# returns the resistor's info and its origin
proc pip::mixcore_rp {name ohms left rf_y} {
    set rp [res_array -ohms $ohms -name ${name}_rp]
    load_cell $name
    lassign [dict get $rp outline] ox1 oy1 ox2 oy2
    set x [grid [expr {$left - 3.0 - $ox2}]]
    set y [grid [expr {$rf_y - 2.0 - $oy2}]]
    place ${name}_rp rp $x $y
    return [list $rp $x $y]
}

# RF bus on metal 3 across the top and VSS bus on the given metal across the bottom, from
# left to right, with their port labels at the left end
proc pip::mixcore_buses {left right rf_y vss_y vss_metal} {
    set ports [mixcore_ports]
    paint m3 $left [expr {$rf_y - 2.0}] $right [expr {$rf_y + 2.0}]
    label RF m3 [expr {$left + 0.2}] [expr {$rf_y - 0.2}] [expr {$left + 0.6}] [expr {$rf_y + 0.2}] [expr {[lsearch $ports RF] + 1}]
    paint $vss_metal $left [expr {$vss_y - 4.0}] $right [expr {$vss_y + 1.0}]
    label VSS $vss_metal [expr {$left + 0.2}] [expr {$vss_y - 0.2}] [expr {$left + 0.6}] [expr {$vss_y + 0.2}] [expr {[lsearch $ports VSS] + 1}]
}

proc pip::mixcore {args} {
    set opts [getargs pip::mixcore {size 1 name ""} $args]
    dict with opts {}
    need_int pip::mixcore size $size 1
    if {[kit] eq "ihp"} {
        return [mixcore_ihp $size $name]
    }
    if {$name eq ""} {set name mixcore_s$size}
    set params [mixcore_params $size]

    # PARTS
    set switch [switch_array -units $size -w [dict get $params w] -l [dict get $params l] \
                    -dummies [dict get $params dummies] -name ${name}_switch]
    set cap [generate [k::generator mim] w [dict get $params cap_w] l [dict get $params cap_l] \
                 nx 1 ny [dict get $params cap_units] bconnect 1 tconnect 1]
    set capshapes [rects $cap]
    lassign [extent [dict remove $capshapes checkpaint]] cx1 cy1 cx2 cy2
    set m4 [dict get $capshapes metal4]
    set stubs [lsort -real -index 0 [lmap r $m4 {if {[lindex $r 3] > $cy2 - 0.01 && [lindex $r 2] - [lindex $r 0] < 1.0} {set r} else continue}]]
    lassign [lindex $stubs 0] tx1 ty1 tx2 ty2
    set strips [lmap r $m4 {if {[lindex $r 0] > $cx2 - 1.0 && [lindex $r 2] > $cx2 - 0.01} {set r} else continue}]
    lassign [extent [dict create m4 $strips]] px1 py1 px2 py2

    # FLOORPLAN
    set pitch [expr {ceil($cx2 - $cx1 + 2.2)}]
    lassign [dict get $switch ring] rx1 ry1 rx2 ry2
    set switch_y [expr {$cy2 + 4.0 - $ry1}]
    set rf_y [expr {$switch_y + $ry2 + 2.0}]
    set lo_top [expr {$rf_y + 3.0}]
    set vss_y [expr {$cy1 - 3.0}]

    set ports [mixcore_ports]
    set edge [rule via_edge]

    # B plate clearance to the VSS riser and jog on metal 4 (0.3 um half width) and to the
    # A plate on metal 3, each the wide-metal space and 0.05 um more
    set vss_clear [expr {0.3 + [rule m4_wide_s] + 0.05 + $edge}]
    set rf_clear [expr {[rule m3_wide_s] + 0.05 + $edge}]

    new_cell $name
    for {set k 0} {$k < 8} {incr k} {
        set x [expr {$k * $pitch}]
        place $cap cap$k $x 0
        place ${name}_switch switch$k $x $switch_y

        # BB: via arrays over the B strap, metal 4 down to a jog onto the top-plate stub.
        # The plate keeps the wide-metal space from the VSS riser at the ring corner and stops
        # short of the A plate above.
        set vx [expr {$x + $rx2 - 0.3}]
        lassign [dict get $switch straps A] ax1 ax2 ay1 ay2
        lassign [dict get $switch straps B] bx1 bx2 by1 by2
        set plate [list [expr {$x + $bx1 + $edge}] [expr {$switch_y + $by1 + $edge}] \
                        [expr {min($x + $bx2 - $edge, $vx - $vss_clear)}] [expr {$switch_y + $ay1 - $rf_clear}]]
        lassign $plate qx1 qy1 qx2 qy2
        via_plate m2 m4 {*}$plate
        set bx [expr {($qx1 + $qx2) / 2.0}]
        set stub [expr {$x + ($tx1 + $tx2) / 2.0}]
        set jog [expr {$cy2 + 1.5}]
        paint m4 [expr {$qx1 - $edge}] [expr {$jog - 0.6}] [expr {$qx2 + $edge}] $qy2
        paint m4 [expr {min($stub - 0.3, $qx1 - $edge)}] [expr {$jog - 0.6}] [expr {max($stub + 0.3, $qx2 + $edge)}] [expr {$jog + 0.6}]
        paint m4 [expr {$x + $tx1}] [expr {$ty1}] [expr {$x + $tx2}] $jog
        label BB$k m4 [expr {$bx - 0.1}] [expr {$jog + 0.5}] [expr {$bx + 0.1}] [expr {$jog + 0.7}] [expr {[lsearch $ports BB$k] + 1}]

        mixcore_rf_lo $switch $k $x $switch_y $rf_y $lo_top

        # VSS: ring corner over to the bottom-plate strip of metal 4
        set vy [expr {$switch_y + $ry1}]
        set strip [expr {$x + ($px1 + $px2) / 2.0}]
        set vjog [expr {$cy2 + 3.0}]
        riser m1 m4 $vx $vy $vjog
        paint m4 [expr {$vx - 0.3}] [expr {$vjog - 0.3}] [expr {$strip + 0.26}] [expr {$vjog + 0.3}]
        paint m4 [expr {$x + $px1}] $py2 [expr {$x + $px2}] $vjog
        paint m4 [expr {$x + $px1}] $vss_y [expr {$x + $px2}] $py1
    }

    # RP: left of the first capacitor, P plate up to the RF bus, N plate and the ring down to the VSS bus
    lassign [mixcore_rp $name [dict get $params rp] $cx1 $rf_y] rp rpx rpy
    lassign [dict get $rp outline] ox1 oy1 ox2 oy2
    lassign [dict get $rp terminals P] tx1 ty1 tx2 ty2
    via_plate m2 m3 [expr {$rpx + $tx1 + $edge}] [expr {$rpy + $ty1 + $edge}] \
                    [expr {$rpx + $tx2 - $edge}] [expr {$rpy + $ty2 - $edge}]
    paint m3 [expr {$rpx + $tx1}] [expr {$rpy + $ty1}] [expr {$rpx + $tx2}] $rf_y
    lassign [dict get $rp terminals N] nx1 ny1 nx2 ny2
    via_plate m2 m4 [expr {$rpx + $nx1 + $edge}] [expr {$rpy + $ny1 + $edge}] \
                    [expr {$rpx + $nx2 - $edge}] [expr {$rpy + $ny2 - $edge}]
    paint m4 [expr {$rpx + $nx1}] $vss_y [expr {$rpx + $nx2}] [expr {$rpy + $ny2}]
    lassign [dict get $rp ring] gx1 gy1 gx2 gy2
    set tx [expr {$rpx + $gx1}]
    set ty [expr {$rpy + $gy1}]
    riser m1 m4 $tx $ty $vss_y

    # BUSES
    mixcore_buses [expr {$rpx + $ox1 - 1.0}] [expr {7 * $pitch + $cx2 + 1.0}] $rf_y $vss_y m4

    dict set opts name $name
    dict set opts params $params
    return $opts
}

# SG13G2: the MIM top plate is reached on TopMetal1 (m6) and the bottom plate is metal 5, so
# BB climbs from the B strap through TopVia1 onto a TopMetal1 strip down to the plate, and VSS
# runs on metal 5 from each ring to its plate and the bus under the capacitors.
proc pip::mixcore_ihp {size name} {
    if {$name eq ""} {set name mixcore_s$size}
    set params [mixcore_params $size]

    # PARTS
    set switch [switch_array -units $size -w [dict get $params w] -l [dict get $params l] \
                    -dummies [dict get $params dummies] -name ${name}_switch]
    set cap [generate [k::generator mim] w [dict get $params cap_w] l [dict get $params cap_l] \
                 nx 1 ny 1 bconnect 1 tconnect 1]
    set capshapes [rects $cap]
    lassign [extent [dict create m5 [dict get $capshapes metal5]]] cx1 cy1 cx2 cy2

    # FLOORPLAN
    set top_w [rule m6_w]
    set pitch [expr {ceil($cx2 - $cx1 + $top_w + 2.2)}]
    lassign [dict get $switch ring] rx1 ry1 rx2 ry2
    set switch_y [expr {$cy2 + $top_w + 4.0 - $ry1}]
    set rf_y [expr {$switch_y + $ry2 + 2.0}]
    set lo_top [expr {$rf_y + 3.0}]
    set vss_y [expr {$cy1 - 3.0}]

    set ports [mixcore_ports]
    set edge [rule via_edge]
    set half_top [expr {$top_w / 2.0}]
    set top_via [rule via5]

    new_cell $name
    for {set k 0} {$k < 8} {incr k} {
        set x [expr {$k * $pitch}]
        place $cap cap$k $x 0
        place ${name}_switch switch$k $x $switch_y
        lassign [dict get $switch straps B] bx1 bx2 by1 by2

        # BB: via arrays over the B strap up to metal 5, TopVia1 at its middle, and a TopMetal1
        # strip from there over the plate's edge onto the top plate
        set plate [list [expr {$x + $bx1 + $edge}] [expr {$switch_y + $by1 + $edge}] \
                        [expr {$x + $bx2 - $edge}] [expr {$switch_y + $by2 - $edge}]]
        lassign $plate qx1 qy1 qx2 qy2
        via_plate m2 m5 {*}$plate
        set bx [grid [expr {($qx1 + $qx2) / 2.0}]]
        set by [grid [expr {($qy1 + $qy2) / 2.0}]]
        set half [expr {$top_via / 2.0}]
        paint via5 [expr {$bx - $half}] [expr {$by - $half}] [expr {$bx + $half}] [expr {$by + $half}]
        paint m6 [expr {$bx - $half_top}] [expr {$cy2 - $top_w}] [expr {$bx + $half_top}] [expr {$by + $half_top}]
        label BB$k m5 [expr {$bx - 0.1}] [expr {$qy1}] [expr {$bx + 0.1}] [expr {$qy1 + 0.2}] [expr {[lsearch $ports BB$k] + 1}]

        mixcore_rf_lo $switch $k $x $switch_y $rf_y $lo_top

        # VSS: ring corner down to the bottom plate on metal 5, plate down to the bus
        set vx [expr {$x + $rx2 - 0.3}]
        set vy [expr {$switch_y + $ry1}]
        riser m1 m5 $vx $vy $cy2
        paint m5 [expr {$x + $cx1}] $vss_y [expr {$x + $cx2}] $cy1
    }

    # RP: left of the first capacitor, P plate up to the RF bus, N plate and the ring down to
    # the VSS bus
    lassign [mixcore_rp $name [dict get $params rp] $cx1 $rf_y] rp rpx rpy
    lassign [dict get $rp outline] ox1 oy1 ox2 oy2
    # The rsil heads are narrower than a via plate with its edge, so each terminal takes a row
    # of vias one via high along its middle.
    set via [rule via2]
    lassign [dict get $rp terminals P] tx1 ty1 tx2 ty2
    set ty [expr {$rpy + ($ty1 + $ty2) / 2.0}]
    via_plate m2 m3 [expr {$rpx + $tx1 + $edge}] [expr {$ty - $via / 2.0}] \
                    [expr {$rpx + $tx2 - $edge}] [expr {$ty + $via / 2.0}]
    paint m3 [expr {$rpx + $tx1}] [expr {$ty - $via / 2.0 - $edge}] [expr {$rpx + $tx2}] $rf_y
    lassign [dict get $rp terminals N] nx1 ny1 nx2 ny2
    set ny [expr {$rpy + ($ny1 + $ny2) / 2.0}]
    via_plate m2 m5 [expr {$rpx + $nx1 + $edge}] [expr {$ny - $via / 2.0}] \
                    [expr {$rpx + $nx2 - $edge}] [expr {$ny + $via / 2.0}]
    paint m5 [expr {$rpx + $nx1}] $vss_y [expr {$rpx + $nx2}] [expr {$ny + $via / 2.0 + $edge}]
    lassign [dict get $rp ring] gx1 gy1 gx2 gy2
    riser m1 m5 [expr {$rpx + $gx1}] [expr {$rpy + $gy1}] $vss_y

    # BUSES
    mixcore_buses [expr {$rpx + $ox1 - 1.0}] [expr {7 * $pitch + $cx2 + 1.0}] $rf_y $vss_y m5

    return [dict create size $size name $name params $params]
}

proc pip::mixcore_cell {args} {
    set info [mixcore {*}$args]
    write_views [dict get $info name]
    return $info
}

# Rows of two-finger units about shared drain strips, for the matched primitives.

# Net of diffusion strip s (0 at the left); the dummies' strips take the source. A unit is
# two fingers about one drain strip, so neighbouring units share their sources and any order
# of units fits one diffusion, which single fingers of two drains would not.
proc pip::unit_strip_net {s order drains source dummies} {
    set k [expr {$s - $dummies}]
    if {$k < 0 || $k > 2 * [llength $order] || $k % 2 == 0} {
        return $source
    }
    return [dict get $drains [lindex $order [expr {$k / 2}]]]
}

# Gate net of finger f, or "" for a dummy.
proc pip::unit_finger_gate {f order gates dummies} {
    set k [expr {$f - $dummies}]
    if {$k < 0 || $k >= 2 * [llength $order]} {
        return ""
    }
    return [dict get $gates [lindex $order [expr {$k / 2}]]]
}

# Finger width that the given number of metal 2 strap bands needs, each band as high as
# one via1 and its ends.
proc pip::strap_wmin {count} {
    set band [expr {[rule via1] + 2 * [rule via1_end]}]
    set width [expr {2 * [rule strap_inset] + ($count - 1) * [rule strap_gap] + $count * $band}]
    return [format %g [grid $width]]
}

# Bands across the diffusion, top to bottom: net to {y1 y2}. Bands wider than m2_wide keep
# m2_wide_s between them (Mn.e on SG13G2). Where that wider gap would leave them no wider than
# m2_wide, they are m2_wide high and the room left goes into the gaps. Such bands and gaps are
# whole grid steps, centred within the insets.
proc pip::strap_bands {nets w} {
    set count [llength $nets]
    set gap [rule strap_gap]
    set height [expr {($w - 2 * [rule strap_inset] - ($count - 1) * $gap) / $count}]
    set top [expr {$w / 2.0 - [rule strap_inset]}]
    if {$count > 1 && $height > [rule m2_wide] + 1e-9} {
        set step [rule grid]
        set high [expr {int(floor($top / $step + 1e-6))}]
        set room [expr {2 * $high}]
        set wide_gap [expr {int(round(max($gap, [rule m2_wide_s]) / $step))}]
        set steps [expr {($room - ($count - 1) * $wide_gap) / $count}]
        if {$steps * $step > [rule m2_wide] + 1e-9} {
            set gap_steps $wide_gap
        } else {
            set steps [expr {int(round([rule m2_wide] / $step))}]
            set gap_steps [expr {($room - $count * $steps) / ($count - 1)}]
        }
        set bands [dict create]
        set y [expr {$high - ($room - $count * $steps - ($count - 1) * $gap_steps) / 2}]
        foreach net $nets {
            dict set bands $net [list [grid [expr {($y - $steps) * $step}]] [grid [expr {$y * $step}]]]
            set y [expr {$y - $steps - $gap_steps}]
        }
        return $bands
    }
    set bands [dict create]
    foreach net $nets {
        dict set bands $net [list [grid [expr {$top - $height}]] [grid $top]]
        set top [expr {$top - $height - $gap}]
    }
    return $bands
}

# mcon and metal 1 along a gate bar's contact strip. Returns the metal 1 box.
proc pip::gate_metal {strip} {
    lassign $strip x1 y1 x2 y2
    set end [rule bar_end]
    set enclosure [rule m1_enc]
    paint mcon [expr {$x1 + $end}] $y1 [expr {$x2 - $end}] $y2

    # short bars grow to the least metal 1 area
    set my1 [expr {$y1 - $enclosure}]
    set my2 [expr {$y2 + $enclosure}]
    set step [rule grid]
    set reach [expr {ceil([rule m1_area] / ($my2 - $my1) / 2 / $step) * $step}]
    set centre [expr {($x1 + $x2) / 2.0}]
    set mx1 [expr {min($x1 + $end - [rule m1_end], $centre - $reach)}]
    set mx2 [expr {max($x2 - $end + [rule m1_end], $centre + $reach)}]
    paint m1 $mx1 $my1 $mx2 $my2
    return [list $mx1 $my1 $mx2 $my2]
}

# Draws the row as the edit cell. The plan maps unit letters to drains and gates, and names
# the source, the strap bands from the top, and the gate nets of the bars above and below.
proc pip::unit_row {name w l dummies order plan} {
    dict with plan {}
    set nf [expr {2 * [llength $order] + 2 * $dummies}]
    set device [generate [k::generator nfet] w $w l $l nf $nf guard 0 topc 1 botc 1 \
                    viagate 0 full_metal 1 {*}[k::generator_options nfet]]
    set shapes [rects $device]
    set fingers [lsort -real -index 0 [dict get $shapes nmos]]
    set strips [lsort -real -index 0 [dict get $shapes ndiffc]]
    lassign [extent $shapes] ex1 ey1 ex2 ey2
    set half [expr {$w / 2.0}]

    new_cell $name
    place $device dev 0 0

    # gate bars beyond the pad rows
    set bar [rule poly_bar]
    set high [expr {$ey2 + [rule poly_s]}]
    set low [expr {$ey1 - [rule poly_s]}]
    set gate_boxes [dict create]
    set bars {}
    foreach {net edge near far} [list $top $half $high [expr {$high + $bar}] \
                                     $bottom [expr {-$half}] $low [expr {$low - $bar}]] {
        if {$net eq ""} continue
        set chosen {}
        for {set f 0} {$f < $nf} {incr f} {
            if {[unit_finger_gate $f $order $gates $dummies] eq $net} {
                lappend chosen [lindex $fingers $f]
            }
        }
        set strip [gate_bar $chosen 0 [llength $chosen] $edge $near $far]
        lappend bars $strip
        dict set gate_boxes $net [gate_metal $strip]
    }

    # dummy gates below, tied to the ring further down
    set dummy_bars {}
    if {$dummies > 0} {
        foreach {from to} [list 0 $dummies [expr {$nf - $dummies}] $nf] {
            set strip [gate_bar $fingers $from $to [expr {-$half}] $low [expr {$low - $bar}]]
            lappend dummy_bars $strip
            lappend bars $strip
        }
    }

    # source and drain straps on metal 2
    set spans [strap_bands $bands $w]
    set reach [dict create]
    set via [expr {[rule via1] / 2.0}]
    set end [rule via1_end]
    set strip_nets {}
    for {set s 0} {$s <= $nf} {incr s} {
        set net [unit_strip_net $s $order $drains $source $dummies]
        lassign [lindex $strips $s] sx1 sy1 sx2 sy2
        lappend strip_nets [list $net $sx1 $sy1 $sx2 $sy2]
        if {![dict exists $spans $net]} continue
        set cx [expr {($sx1 + $sx2) / 2.0}]
        lassign [dict get $spans $net] y1 y2
        paint m1 [expr {$cx - $via}] $y1 [expr {$cx + $via}] $y2
        paint via1 [expr {$cx - $via}] [expr {$y1 + $end}] [expr {$cx + $via}] [expr {$y2 - $end}]
        if {![dict exists $reach $net]} {
            dict set reach $net {1e9 -1e9}
        }
        lassign [dict get $reach $net] r1 r2
        dict set reach $net [list [expr {min($r1, $cx - $via)}] [expr {max($r2, $cx + $via)}]]
    }
    set straps [dict create]
    dict for {net span} $spans {
        lassign [dict get $reach $net] x1 x2
        lassign $span y1 y2
        paint m2 $x1 $y1 $x2 $y2
        dict set straps $net [list $x1 $y1 $x2 $y2]
    }

    # guard ring round the row
    set bx1 $ex1
    set bx2 $ex2
    foreach strip $bars {
        set bx1 [expr {min($bx1, [lindex $strip 0])}]
        set bx2 [expr {max($bx2, [lindex $strip 2])}]
    }
    set lowest [expr {$bottom ne "" || $dummies > 0 ? $low - $bar : $ey1}]
    set highest [expr {$top ne "" ? $high + $bar : $ey2}]
    set margin [rule ring_margin]
    set ix1 [grid [expr {$bx1 - $margin}]]
    set ix2 [grid [expr {$bx2 + $margin}]]
    set iy1 [grid [expr {$lowest - $margin}]]
    set iy2 [grid [expr {$highest + $margin}]]
    set ring_cell [guard_ring -type p -width [expr {$ix2 - $ix1}] -height [expr {$iy2 - $iy1}] -name ${name}_ring]
    load_cell $name
    place $ring_cell ring $ix1 $iy1
    lassign [ring_geometry [expr {$ix2 - $ix1}] [expr {$iy2 - $iy1}]] rx1 ry1 rx2 ry2
    set ring [list [expr {$ix1 + $rx1}] [expr {$iy1 + $ry1}] [expr {$ix1 + $rx2}] [expr {$iy1 + $ry2}]]
    foreach strip $dummy_bars {
        lassign $strip dx1 cy1 dx2 cy2
        paint li $dx1 [lindex $ring 1] $dx2 $cy2
    }

    return [dict create strips $strip_nets straps $straps bands $spans gates $gate_boxes ring $ring]
}

# Labels each port once: on its gate metal, else on its strap, and VSS on the ring.
proc pip::unit_row_labels {row ports} {
    set index 0
    foreach net $ports {
        incr index
        if {$net eq "VSS"} {
            lassign [dict get $row ring] rx1 ry1 rx2 ry2
            set mid [expr {($rx1 + $rx2) / 2.0}]
            set size [grid [expr {[rule ring_w] / 4}]]
            label VSS m1 [expr {$mid - $size}] [expr {$ry1 - $size}] \
                         [expr {$mid + $size}] [expr {$ry1 + $size}] $index
        } elseif {[dict exists $row gates $net]} {
            label $net m1 {*}[dict get $row gates $net] $index
        } elseif {[dict exists $row straps $net]} {
            label $net m2 {*}[dict get $row straps $net] $index
        } else {
            error "pip: port $net has no gate, strap or ring to carry its label"
        }
    }
}

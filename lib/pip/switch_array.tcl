# Interdigitated switch fingers with shorted dummies, in a p guard ring.

proc pip::switch_array_check {opts} {
    dict with opts {}
    need_int pip::switch_array units $units 1
    need_int pip::switch_array dummies $dummies 0
    need_min pip::switch_array w $w [rule nfet_wmin] "the kit's minimum width"
    need_min pip::switch_array l $l [rule nfet_lmin] "the kit's minimum length"
    need_min pip::switch_array w $w [rule switch_wmin] "the width that the A and B straps need,"
}

# Net of diffusion strip s (0 at the left) for the given units and dummies.
proc pip::strip_net {s units dummies} {
    set first $dummies
    set last [expr {$dummies + $units}]
    if {$s < $first} {set s $first}
    if {$s > $last} {set s $last}
    return [expr {($s - $first) % 2 ? "B" : "A"}]
}

proc pip::switch_array_devices {units w l dummies} {
    set model [k::model nfet]
    set devices [list [list XM [list B G A VSS] $model [dict create w $w l $l m $units]]]
    if {$dummies > 0} {
        lappend devices [list XDL [list A VSS A VSS] $model [dict create w $w l $l m $dummies]]
        set right [strip_net [expr {2 * $dummies + $units}] $units $dummies]
        lappend devices [list XDR [list $right VSS $right VSS] $model [dict create w $w l $l m $dummies]]
    }
    return $devices
}

# Poly bar that joins fingers from..to-1 across the band from near to far beyond the
# diffusion edge, with a poly contact and li along it. Returns the contact strip.
proc pip::gate_bar {fingers from to edge near far} {
    set sign [expr {$far > $near ? 1 : -1}]
    set x1 1e9
    set x2 -1e9
    for {set f $from} {$f < $to} {incr f} {
        lassign [lindex $fingers $f] fx1 fy1 fx2 fy2
        paint poly $fx1 [expr {min($edge, $near)}] $fx2 [expr {max($edge, $near)}]
        set x1 [expr {min($x1, $fx1)}]
        set x2 [expr {max($x2, $fx2)}]
    }
    set centre [expr {($x1 + $x2) / 2.0}]
    set least [expr {[rule poly_bar] / 2.0}]
    set x1 [expr {min($x1, $centre - $least)}]
    set x2 [expr {max($x2, $centre + $least)}]
    paint poly $x1 [expr {min($near, $far)}] $x2 [expr {max($near, $far)}]
    set enclosure [rule poly_enc]
    set c1 [expr {$near + $sign * $enclosure}]
    set c2 [expr {$c1 + $sign * [rule polycont]}]
    set cy1 [expr {min($c1, $c2)}]
    set cy2 [expr {max($c1, $c2)}]
    paint polycont [expr {$x1 + $enclosure}] $cy1 [expr {$x2 - $enclosure}] $cy2
    paint li $x1 $cy1 $x2 $cy2
    return [list $x1 $cy1 $x2 $cy2]
}

# Contacted gate bar above the top pad row over fingers from..to, with its metal 1.
proc pip::fet_gate {fingers from to half padtop} {
    set barlow [expr {$padtop + [rule poly_s]}]
    lassign [gate_bar $fingers $from $to $half $barlow [expr {$barlow + [rule poly_bar]}]] ax1 cy1 ax2 cy2
    set centre [expr {($ax1 + $ax2) / 2.0}]
    set end [rule bar_end]
    paint mcon [expr {$ax1 + $end}] $cy1 [expr {$ax2 - $end}] $cy2

    # metal 1 reaches m1_end past the mcon, and at least gate_m1 along the bar
    set inset [expr {$end - [rule m1_end]}]
    set least [expr {[rule gate_m1] / 2.0}]
    set gx1 [expr {min($ax1 + $inset, $centre - $least)}]
    set gx2 [expr {max($ax2 - $inset, $centre + $least)}]
    set enclosure [rule m1_enc]
    set gate [list $gx1 [expr {$cy1 - $enclosure}] $gx2 [expr {$cy2 + $enclosure}]]
    paint m1 {*}$gate
    return [dict create gate $gate x1 $ax1 x2 $ax2]
}

# Source (A) and drain (B) straps on metal 2 over the contact strips, A on the upper half.
# Metals 1 and 2 run via1_end past the cuts at both ends, and straps wider than m2_wide keep the
# wide-metal space between them.
proc pip::fet_straps {strips half units dummies} {
    set grow [rule via1_end]
    set inset [rule strap_inset]
    if {$half - 2 * $inset > [rule m2_wide]} {
        set inset [expr {[rule m2_wide_s] / 2.0 + $grow}]
    }
    set spans [dict create A [list $inset [expr {$half - $inset}]] B [list [expr {-$half + $inset}] [expr {-$inset}]]]

    # A lone finger below switch_wmin has its two straps side by side at full height, since
    # half its width would leave too short a via1.
    if {$units == 1 && $dummies == 0 && 2 * $half < [rule switch_wmin]} {
        set span [list [expr {-$half + $inset}] [expr {$half - $inset}]]
        set spans [dict create A $span B $span]
    }
    set reach [dict create A {1e9 -1e9} B {1e9 -1e9}]
    set via [expr {[rule via1] / 2.0}]
    for {set s 0} {$s <= $units + 2 * $dummies} {incr s} {
        set net [strip_net $s $units $dummies]
        lassign [lindex $strips $s] sx1 sy1 sx2 sy2
        set cx [expr {($sx1 + $sx2) / 2.0}]
        lassign [dict get $spans $net] y1 y2
        paint via1 [expr {$cx - $via}] $y1 [expr {$cx + $via}] $y2
        paint m1 [expr {$cx - $via}] [expr {$y1 - $grow}] [expr {$cx + $via}] [expr {$y2 + $grow}]
        lassign [dict get $reach $net] r1 r2
        dict set reach $net [list [expr {min($r1, $cx - $via)}] [expr {max($r2, $cx + $via)}]]
    }
    set straps {}
    foreach net {A B} {
        lassign [dict get $reach $net] x1 x2
        lassign [dict get $spans $net] y1 y2
        paint m2 $x1 [expr {$y1 - $grow}] $x2 [expr {$y2 + $grow}]
        dict set straps $net [list $x1 $x2 $y1 $y2]
    }
    return $straps
}

proc pip::switch_array {args} {
    set opts [getargs pip::switch_array {units 1 w 3.0 l 0.15 dummies 2 name ""} $args]
    kit
    switch_array_check $opts
    dict with opts {}
    if {$name eq ""} {set name [string map {. p} "pip_switch_array_u${units}_w${w}_d${dummies}"]}
    set nf [expr {$units + 2 * $dummies}]
    set device [generate [k::generator nfet] w $w l $l nf $nf guard 0 topc 1 botc 1 \
                    viagate 0 full_metal 1 {*}[k::generator_options nfet]]
    set shapes [rects $device]

    # finger and strip positions
    set fingers [lsort -real -index 0 [dict get $shapes nmos]]
    set strips [lsort -real -index 0 [dict get $shapes ndiffc]]
    set half [expr {$w / 2.0}]
    set padtop [expr {$half + [rule gate_pad]}]

    new_cell $name
    place $device dev 0 0

    # active gates: poly up to a bar above the top pad row, contacted along its length
    set bar [fet_gate $fingers $dummies [expr {$dummies + $units}] $half $padtop]
    set gate [dict get $bar gate]
    set ax1 [dict get $bar x1]
    set ax2 [dict get $bar x2]

    # dummy gates: a contacted bar below the bottom pad row on each side, tied to the ring by li
    set dbarhigh [expr {-$padtop - [rule poly_s]}]
    set dbarlow [expr {$dbarhigh - [rule poly_bar]}]
    set lowest [expr {$dummies > 0 ? $dbarlow : -$padtop}]
    set dummy_bars {}
    if {$dummies > 0} {
        foreach {from to} [list 0 $dummies [expr {$dummies + $units}] $nf] {
            lappend dummy_bars [gate_bar $fingers $from $to [expr {-$half}] $dbarhigh $dbarlow]
        }
    }

    # source and drain straps on metal 2
    set straps [fet_straps $strips $half $units $dummies]
    dict for {net box} $straps {
        lassign $box x1 x2 y1 y2
        label $net m2 [expr {($x1 + $x2) / 2.0 - 0.1}] [expr {($y1 + $y2) / 2.0 - 0.1}] \
                      [expr {($x1 + $x2) / 2.0 + 0.1}] [expr {($y1 + $y2) / 2.0 + 0.1}] [expr {$net eq "A" ? 1 : 2}]
    }
    lassign $gate gx1 gy1 gx2 gy2
    label G m1 [expr {($gx1 + $gx2) / 2.0 - 0.05}] $gy1 [expr {($gx1 + $gx2) / 2.0 + 0.05}] $gy2 3

    # guard ring round the array
    lassign [extent $shapes] ex1 ey1 ex2 ey2
    set margin [rule ring_margin]
    set ix1 [grid [expr {min($ex1, $ax1) - $margin}]]
    set ix2 [grid [expr {max($ex2, $ax2) + $margin}]]
    set iy1 [grid [expr {$lowest - $margin}]]
    set iy2 [grid [expr {$gy2 + $margin}]]
    set ring [guard_ring -type p -width [expr {$ix2 - $ix1}] -height [expr {$iy2 - $iy1}] -name ${name}_ring]
    load_cell $name
    place $ring ring $ix1 $iy1
    lassign [ring_geometry [expr {$ix2 - $ix1}] [expr {$iy2 - $iy1}]] rx1 ry1 rx2 ry2
    set ringy [expr {$iy1 + $ry1}]
    foreach bar $dummy_bars {
        lassign $bar dx1 cy1 dx2 cy2
        paint li $dx1 $ringy $dx2 $cy2
    }
    set mid [expr {($ix1 + $ix2) / 2.0}]
    label VSS m1 [expr {$mid - 0.1}] [expr {$ringy - 0.1}] [expr {$mid + 0.1}] [expr {$ringy + 0.1}] 4

    dict set opts name $name
    dict set opts ring [list [expr {$ix1 + $rx1}] [expr {$iy1 + $ry1}] [expr {$ix1 + $rx2}] [expr {$iy1 + $ry2}]]
    dict set opts gate $gate
    dict set opts straps $straps
    dict set opts devices [switch_array_devices $units $w $l $dummies]
    return $opts
}

# Grid cell: a switch array written out with its views and netlist.
proc pip::switch_array_cell {args} {
    return [write_cell [switch_array {*}$args] {A B G VSS}]
}

# Fets of one type side by side, each with the gate bar and straps of switch_array, in one
# ring: p for nfets, n with its well for pfets. Devices are {w fingers} pairs, and each
# entry of fets gives one device's offset, gate and straps in the row's coordinates.
proc pip::fet_row {name type l devices} {
    set cells {}
    foreach device $devices {
        lassign $device w fingers
        set cell [generate [k::generator $type] w $w l $l nf $fingers guard 0 topc 1 botc 1 \
                      viagate 0 full_metal 1 {*}[k::generator_options $type]]
        lappend cells $cell [rects $cell]
    }

    new_cell $name
    set x 0.0
    set all {}
    set padtop 0.0
    set fets {}
    foreach device $devices {cell shapes} $cells {
        lassign $device w fingers
        lassign [extent $shapes] ex1 ey1 ex2 ey2
        if {[llength $fets]} {set x [grid [expr {$x - $ex1}]]}
        place $cell [expr {[llength $fets] ? "dev[llength $fets]" : "dev"}] $x 0
        set moved [dict create]
        dict for {layer list} $shapes {
            dict set moved $layer [lmap r $list {
                lassign $r x1 y1 x2 y2
                list [expr {$x1 + $x}] $y1 [expr {$x2 + $x}] $y2
            }]
        }
        set gates [lsort -real -index 0 [dict get $moved [expr {$type eq "nfet" ? "nmos" : "pmos"}]]]
        set strips [lsort -real -index 0 [dict get $moved [expr {$type eq "nfet" ? "ndiffc" : "pdiffc"}]]]
        set half [expr {$w / 2.0}]

        # Below poly_bar the generator's own gate contacts are wider than the finger, and the
        # pfet's reach further out than the nfet's, so the bar keeps its space from them.
        set top [expr {$half + [rule gate_pad]}]
        if {$l < [rule poly_bar]} {
            set top [expr {max($top, [lindex [extent [dict create poly [dict get $shapes poly]]] 3])}]
        }
        set padtop [expr {max($padtop, $top)}]
        set bar [fet_gate $gates 0 $fingers $half $top]
        set straps [fet_straps $strips $half $fingers 0]
        lappend fets [dict create x $x gate [dict get $bar gate] straps $straps]
        lappend all [list [expr {min($ex1 + $x, [dict get $bar x1])}] $ey1 \
                         [expr {max($ex2 + $x, [dict get $bar x2])}] [lindex [dict get $bar gate] 3]]
        set x [expr {$x + $ex2 + [rule row_space]}]
    }

    # ring, and for pfets its well
    lassign [extent [dict create all $all]] ex1 ey1 ex2 gy2
    set margin [rule ring_margin]
    set ix1 [grid [expr {$ex1 - $margin}]]
    set ix2 [grid [expr {$ex2 + $margin}]]
    set iy1 [grid [expr {-$padtop - $margin}]]
    set iy2 [grid [expr {$gy2 + $margin}]]
    set width [expr {$ix2 - $ix1}]
    set height [expr {$iy2 - $iy1}]
    set ringtype [expr {$type eq "nfet" ? "p" : "n"}]
    set ring [guard_ring -type $ringtype -width $width -height $height -name ${name}_ring]
    load_cell $name
    place $ring ring $ix1 $iy1
    lassign [ring_geometry $width $height] rx1 ry1 rx2 ry2
    set box [list [expr {$ix1 + $rx1}] [expr {$iy1 + $ry1}] [expr {$ix1 + $rx2}] [expr {$iy1 + $ry2}]]
    if {$ringtype eq "n"} {paint nwell {*}$box}
    return [dict create name $name ring $box fets $fets]
}

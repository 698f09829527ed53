# Gates of the LO generator lo8, each an nfet row in a p ring beside a pfet row in an n ring.

# Inverter sizes of lo8 as {wn wp fingers}, by cell name
proc pip::lo8_inv_sizes {} {
    return {
        lo8_inv_0p9 {0.9 1.8 1}
        lo8_inv_2p5 {2.5 5.5 2}
        lo8_inv_3   {3 6.6 2}
        lo8_inv_8   {8 18 4}
        lo8_inv_10  {10 22 4}
        lo8_inv_39  {39 57 6}
        lo8_inv_1p5 {1.5 3.3 1}
        lo8_inv_1p1 {1.1 2.5 1}
    }
}

proc pip::lo8_inv_ports {} {
    return {A Y VDD VSS}
}

proc pip::lo8_nor4_ports {} {
    return {A B C D Y VDD VSS}
}

proc pip::lo8_nor2_ports {} {
    return {A B Y VDD VSS}
}

proc pip::lo8_token_ports {} {
    return {A B C D E Y VDD VSS}
}

proc pip::lo8_phase_ports {} {
    return {Q C PREVOFF OFF LO VDD VSS}
}

# GEOMETRY

# Both rows placed in a new cell, the pfet row to the right with the two rings' tops level.
# Gates, straps and rings come back in the cell's coordinates, straps as their metal 2.
proc pip::lo8_rows {name ndevices pdevices} {
    set l [rule nfet_lmin]
    set nrow [fet_row ${name}_nfet nfet $l $ndevices]
    set prow [fet_row ${name}_pfet pfet $l $pdevices]
    lassign [dict get $nrow ring] nrx1 nry1 nrx2 nry2
    lassign [dict get $prow ring] prx1 pry1 prx2 pry2
    set pitch [expr {[rule ring_m1_w] / 2.0 + [rule ring_space] + [rule nwell_w] / 2.0}]

    new_cell $name
    set nx0 [grid [expr {-$nrx1}]]
    set ny0 [grid [expr {-$nry2}]]
    set px0 [grid [expr {$nx0 + $nrx2 + $pitch - $prx1}]]
    set py0 [grid [expr {$ny0 + $nry2 - $pry2}]]
    place ${name}_nfet nfet $nx0 $ny0
    place ${name}_pfet pfet $px0 $py0

    set grow [rule via1_end]
    set result [dict create middle [grid [expr {($nx0 + $nrx2 + $px0 + $prx1) / 2.0}]]]
    foreach {key row x0 y0} [list n $nrow $nx0 $ny0 p $prow $px0 $py0] {
        lassign [dict get $row ring] x1 y1 x2 y2
        dict set result ${key}ring [list [expr {$x0 + $x1}] [expr {$y0 + $y1}] [expr {$x0 + $x2}] [expr {$y0 + $y2}]]
        dict set result ${key}fets [lmap fet [dict get $row fets] {
            lassign [dict get $fet gate] gx1 gy1 gx2 gy2
            set cell [dict create gate [list [expr {$x0 + ($gx1 + $gx2) / 2.0}] [expr {$y0 + ($gy1 + $gy2) / 2.0}]]]
            dict for {net strap} [dict get $fet straps] {
                lassign $strap sx1 sx2 sy1 sy2
                dict set cell $net [list [expr {$x0 + $sx1}] [expr {$y0 + $sy1 - $grow}] \
                                        [expr {$x0 + $sx2}] [expr {$y0 + $sy2 + $grow}]]
            }
            set cell
        }]
    }
    return $result
}

# WIRING

# Source straps out to a ring side on metal 2, at the height that all of them share
proc pip::lo8_rail {straps ringx} {
    set xs [list $ringx]
    set y1 -1e9
    set y2 1e9
    foreach strap $straps {
        lassign $strap sx1 sy1 sx2 sy2
        lappend xs $sx1 $sx2
        set y1 [expr {max($y1, $sy1)}]
        set y2 [expr {min($y2, $sy2)}]
    }
    paint m2 [tcl::mathfunc::min {*}$xs] $y1 [tcl::mathfunc::max {*}$xs] $y2
    via_stack m1 m2 $ringx [expr {($y1 + $y2) / 2.0}]
}

# Drain of one fet to the source of the next, across the gap between them
proc pip::lo8_series {drain source} {
    lassign $drain dx1 dy1 dx2 dy2
    lassign $source sx1 sy1 sx2 sy2
    paint m2 [expr {min($dx1, $sx1)}] [expr {min($dy1, $sy1)}] [expr {max($dx2, $sx2)}] [expr {max($dy2, $sy2)}]
}

# Drain straps down on metal 2 to a bar at y, which runs on to x
proc pip::lo8_drains {straps y x} {
    set xs [list $x]
    foreach strap $straps {
        lassign $strap sx1 sy1 sx2 sy2
        paint m2 $sx1 [expr {$y - 0.3}] $sx2 $sy2
        lappend xs $sx1 $sx2
    }
    paint m2 [tcl::mathfunc::min {*}$xs] [expr {$y - 0.3}] [tcl::mathfunc::max {*}$xs] [expr {$y + 0.3}]
}

# Gates up on metal 2 to a metal 3 bar at level
proc pip::lo8_link {gates level} {
    set xs {}
    foreach gate $gates {
        lassign $gate x y
        via_stack m1 m2 $x $y
        paint m2 [expr {$x - 0.15}] $y [expr {$x + 0.15}] $level
        via_stack m2 m3 $x $level
        lappend xs $x
    }
    paint m3 [tcl::mathfunc::min {*}$xs] [expr {$level - 0.15}] [tcl::mathfunc::max {*}$xs] [expr {$level + 0.15}]
}

# Supply corners: VSS at the lower left of the p ring, VDD at the lower right of the n ring
proc pip::lo8_supplies {rows} {
    lassign [dict get $rows nring] nx1 ny1 nx2 ny2
    lassign [dict get $rows pring] px1 py1 px2 py2
    via_stack m1 m4 $nx1 $ny1
    via_stack m1 m4 $px2 $py1
    return [dict create VSS [list $nx1 $ny1] VDD [list $px2 $py1]]
}

# Height of the first bar under both rings
proc pip::lo8_under {rows} {
    return [grid [expr {min([lindex [dict get $rows nring] 1], [lindex [dict get $rows pring] 1]) - 1.0}]]
}

proc pip::lo8_highest {fets} {
    return [tcl::mathfunc::max {*}[lmap fet $fets {lindex [dict get $fet gate] 1}]]
}

proc pip::lo8_device {name nets type w m} {
    return [list $name $nets [k::model $type] [dict create w $w l [rule nfet_lmin] m $m]]
}

# CELLS

# Inverter: sources out to the rings' outer sides, drains down to a bar under both rings,
# gates joined above. A and Y leave between the rings.
proc pip::lo8_inv {args} {
    set opts [getargs pip::lo8_inv {wn 0.9 wp 1.8 fingers 1 name lo8_inv} $args]
    dict with opts {}
    kit
    need_int pip::lo8_inv fingers $fingers 1
    set nw [grid [expr {double($wn) / $fingers}]]
    set pw [grid [expr {double($wp) / $fingers}]]
    set rows [lo8_rows $name [list [list $nw $fingers]] [list [list $pw $fingers]]]
    set nfet [lindex [dict get $rows nfets] 0]
    set pfet [lindex [dict get $rows pfets] 0]
    set middle [dict get $rows middle]

    lo8_rail [list [dict get $nfet A]] [lindex [dict get $rows nring] 0]
    lo8_rail [list [dict get $pfet A]] [lindex [dict get $rows pring] 2]
    set points [lo8_supplies $rows]

    set y [lo8_under $rows]
    lo8_drains [list [dict get $nfet B] [dict get $pfet B]] $y $middle
    dict set points Y [list [grid [expr {$middle + 0.9}]] $y]
    via_stack m2 m4 {*}[dict get $points Y]

    set level [lo8_highest [list $nfet $pfet]]
    lo8_link [list [dict get $nfet gate] [dict get $pfet gate]] $level
    dict set points A [list $middle $level]
    via_stack m3 m4 $middle $level

    set stubs [gm_stubs $points [lo8_inv_ports] [grid [expr {$y - 0.8}]]]
    set devices [list [lo8_device XMN {Y A VSS VSS} nfet $nw $fingers] \
                     [lo8_device XMP {Y A VDD VDD} pfet $pw $fingers]]
    return [dict merge $opts $stubs [dict create devices $devices]]
}

proc pip::lo8_inv_cell {name} {
    lassign [dict get [lo8_inv_sizes] $name] wn wp fingers
    return [write_cell [lo8_inv -wn $wn -wp $wp -fingers $fingers -name $name] [lo8_inv_ports]]
}

# NOR of the inputs (A, B, ... in that order): their nfets side by side, and the pfet stack
# from VDD through the last input to A at Y, each pfet's drain carried over to the next one's
# source. The inputs leave from the nfet gates and cross to their pfets on metal 3 above the
# rings. Returns the cell's ports and devices.
proc pip::lo8_nor_gate {name inputs wn wp} {
    set count [llength $inputs]
    set rows [lo8_rows $name [lrepeat $count [list $wn 1]] [lrepeat $count [list $wp 1]]]
    set nfets [dict get $rows nfets]
    set pfets [dict get $rows pfets]
    set middle [dict get $rows middle]

    # supplies and the stack
    lo8_rail [lmap fet $nfets {dict get $fet A}] [lindex [dict get $rows nring] 0]
    lo8_rail [list [dict get [lindex $pfets 0] A]] [lindex [dict get $rows pring] 0]
    foreach left [lrange $pfets 0 end-1] right [lrange $pfets 1 end] {
        lo8_series [dict get $left B] [dict get $right A]
    }
    set points [lo8_supplies $rows]

    # Y
    set y [lo8_under $rows]
    lo8_drains [concat [lmap fet $nfets {dict get $fet B}] [list [dict get [lindex $pfets end] B]]] $y $middle
    dict set points Y [list $middle $y]
    via_stack m2 m4 $middle $y

    # inputs: the pfets stand in the reverse order of the inputs
    set level [lo8_highest [concat $nfets $pfets]]
    foreach net $inputs nfet $nfets pfet [lreverse $pfets] {
        set level [expr {$level + 0.9}]
        lo8_link [list [dict get $nfet gate] [dict get $pfet gate]] $level
        via_stack m1 m4 {*}[dict get $nfet gate]
        dict set points $net [dict get $nfet gate]
    }

    set stubs [gm_stubs $points [concat $inputs Y VDD VSS] [grid [expr {$y - 0.8}]]]
    set devices {}
    foreach net $inputs {
        lappend devices [lo8_device XMN$net [list Y $net VSS VSS] nfet $wn 1]
    }
    set last [expr {$count - 1}]
    for {set i $last} {$i >= 0} {incr i -1} {
        set net [lindex $inputs $i]
        set drain [expr {$i == 0 ? "Y" : "p$i"}]
        set source [expr {$i == $last ? "VDD" : "p[expr {$i + 1}]"}]
        lappend devices [lo8_device XMP$net [list $drain $net $source VDD] pfet $wp 1]
    }
    return [dict merge $stubs [dict create devices $devices]]
}

proc pip::lo8_nor4 {args} {
    set opts [getargs pip::lo8_nor4 {name lo8_nor4} $args]
    dict with opts {}
    kit
    return [dict merge $opts [lo8_nor_gate $name {A B C D} 1.1 4]]
}

proc pip::lo8_nor2 {args} {
    set opts [getargs pip::lo8_nor2 {name lo8_nor2} $args]
    dict with opts {}
    kit
    return [dict merge $opts [lo8_nor_gate $name {A B} 2.5 4]]
}

proc pip::lo8_nor4_cell {args} {
    return [write_cell [lo8_nor4 {*}$args] [lo8_nor4_ports]]
}

proc pip::lo8_nor2_cell {args} {
    return [write_cell [lo8_nor2 {*}$args] [lo8_nor2_ports]]
}

# Token gate after lo8_token in cells/lo8.spice: four nfets side by side for A to D, and
# the pfets on E (from VDD), D and A (to Y) in series. A and D cross to their pfets on metal
# 3 above the rings; B and C leave from their nfet gates and E from its pfet gate.
proc pip::lo8_token {args} {
    set opts [getargs pip::lo8_token {name lo8_token} $args]
    dict with opts {}
    kit
    set wn 8
    lassign {28 28 20} we wd wa
    set rows [lo8_rows $name [lrepeat 4 [list $wn 1]] [list [list $we 1] [list $wd 1] [list $wa 1]]]
    set nfets [dict get $rows nfets]
    lassign [dict get $rows pfets] pe pd pa
    set middle [dict get $rows middle]

    # supplies and the stack
    lo8_rail [lmap fet $nfets {dict get $fet A}] [lindex [dict get $rows nring] 0]
    lo8_rail [list [dict get $pe A]] [lindex [dict get $rows pring] 0]
    lo8_series [dict get $pe B] [dict get $pd A]
    lo8_series [dict get $pd B] [dict get $pa A]
    set points [lo8_supplies $rows]

    # Y
    set y [lo8_under $rows]
    lo8_drains [concat [lmap fet $nfets {dict get $fet B}] [list [dict get $pa B]]] $y $middle
    dict set points Y [list $middle $y]
    via_stack m2 m4 $middle $y

    # inputs
    set level [lo8_highest [concat $nfets [list $pe $pd $pa]]]
    foreach nfet [list [lindex $nfets 0] [lindex $nfets 3]] pfet [list $pa $pd] {
        set level [expr {$level + 0.9}]
        lo8_link [list [dict get $nfet gate] [dict get $pfet gate]] $level
    }
    foreach net {A B C D} nfet $nfets {
        via_stack m1 m4 {*}[dict get $nfet gate]
        dict set points $net [dict get $nfet gate]
    }
    via_stack m1 m4 {*}[dict get $pe gate]
    dict set points E [dict get $pe gate]

    set stubs [gm_stubs $points [lo8_token_ports] [grid [expr {$y - 0.8}]]]
    set devices {}
    foreach net {A B C D} {
        lappend devices [lo8_device XMN$net [list Y $net VSS VSS] nfet $wn 1]
    }
    lappend devices [lo8_device XMPE {p1 E VDD VDD} pfet $we 1] \
        [lo8_device XMPD {p2 D p1 VDD} pfet $wd 1] \
        [lo8_device XMPA {Y A p2 VDD} pfet $wa 1]
    return [dict merge $opts $stubs [dict create devices $devices]]
}

proc pip::lo8_token_cell {args} {
    return [write_cell [lo8_token {*}$args] [lo8_token_ports]]
}

# Phase gate: the NAND3 stack for Q, C and PREVOFF with the driver nfet at its right, and
# the driver pfet ahead of the three NAND3 pfets. OFF is the outer bar under the rings and
# LO the inner one, and the driver gates are joined across the gap where OFF leaves.
proc pip::lo8_phase {args} {
    set opts [getargs pip::lo8_phase {name lo8_phase} $args]
    dict with opts {}
    kit
    set rows [lo8_rows $name {{8 1} {8 1} {8 1} {3.5 1}} {{3.75 2} {1 1} {8 1} {1 1}}]
    lassign [dict get $rows nfets] mn1 mn2 mn3 mn4
    lassign [dict get $rows pfets] mp4 mp1 mp2 mp3
    set middle [dict get $rows middle]

    # supplies and the stack
    lo8_rail [list [dict get $mn1 A]] [lindex [dict get $rows nring] 0]
    lo8_rail [list [dict get $mn4 A]] [lindex [dict get $rows nring] 2]
    lo8_rail [lmap fet [list $mp4 $mp1 $mp2 $mp3] {dict get $fet A}] [lindex [dict get $rows pring] 0]
    lo8_series [dict get $mn1 B] [dict get $mn2 A]
    lo8_series [dict get $mn2 B] [dict get $mn3 A]
    set points [lo8_supplies $rows]

    # LO and OFF
    set y [lo8_under $rows]
    lo8_drains [list [dict get $mn4 B] [dict get $mp4 B]] $y $middle
    set lo_x [grid [expr {[lindex [dict get $mp4 B] 0] + 0.13}]]
    dict set points LO [list $lo_x $y]
    via_stack m2 m4 $lo_x $y
    set off_y [expr {$y - 0.9}]
    lo8_drains [lmap fet [list $mn3 $mp1 $mp2 $mp3] {dict get $fet B}] $off_y $middle
    via_stack m2 m4 $middle $off_y

    # driver gates
    set level [lo8_highest [list $mn4 $mp4]]
    lo8_link [list [dict get $mn4 gate] [dict get $mp4 gate]] $level
    dict set points OFF [list $middle $level]
    via_stack m3 m4 $middle $level

    # NAND3 inputs
    set level [lo8_highest [dict get $rows nfets]]
    foreach net {Q C PREVOFF} nfet [list $mn1 $mn2 $mn3] pfet [list $mp1 $mp2 $mp3] {
        set level [expr {$level + 0.9}]
        lo8_link [list [dict get $nfet gate] [dict get $pfet gate]] $level
        via_stack m1 m4 {*}[dict get $nfet gate]
        dict set points $net [dict get $nfet gate]
    }

    set stubs [gm_stubs $points [lo8_phase_ports] [grid [expr {$off_y - 0.8}]]]
    set devices [list \
        [lo8_device XMN1 {n1 Q VSS VSS} nfet 8 1] \
        [lo8_device XMN2 {n2 C n1 VSS} nfet 8 1] \
        [lo8_device XMN3 {OFF PREVOFF n2 VSS} nfet 8 1] \
        [lo8_device XMP1 {OFF Q VDD VDD} pfet 1 1] \
        [lo8_device XMP2 {OFF C VDD VDD} pfet 8 1] \
        [lo8_device XMP3 {OFF PREVOFF VDD VDD} pfet 1 1] \
        [lo8_device XMN4 {LO OFF VSS VSS} nfet 3.5 1] \
        [lo8_device XMP4 {LO OFF VDD VDD} pfet 3.75 2]]
    return [dict merge $opts $stubs [dict create devices $devices]]
}

proc pip::lo8_phase_cell {args} {
    return [write_cell [lo8_phase {*}$args] [lo8_phase_ports]]
}

# Switch array: one nfet of interdigitated fingers between A and B, with shorted dummy fingers
# at both ends, inside a p guard ring (VSS). Ports A B G VSS.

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

proc pip::switch_array {args} {
    set opts [getargs pip::switch_array {units 1 w 3.0 l 0.15 dummies 2 name ""} $args]
    kit
    switch_array_check $opts
    dict with opts {}
    if {$name eq ""} {set name [string map {. p} "pip_switch_array_u${units}_w${w}_d${dummies}"]}
    set nf [expr {$units + 2 * $dummies}]
    set device [generate [k::generator nfet] w $w l $l nf $nf guard 0 topc 1 botc 1 \
                    viagate 0 full_metal 1]
    set shapes [rects $device]

    # finger and strip positions
    set fingers [lsort -real -index 0 [dict get $shapes nmos]]
    set strips [lsort -real -index 0 [dict get $shapes ndiffc]]
    set pads [dict get $shapes polycont]
    set half [expr {$w / 2.0}]
    set padtop [expr {$half + 0.44}]
    set cont 0.17

    new_cell $name
    place $device dev 0 0

    # active gates: poly up to a bar above the top pad row, contacted along its length
    set barlow [expr {$padtop + [rule poly_s]}]
    set barhigh [expr {$barlow + 0.33}]
    set ax1 1e9; set ax2 -1e9
    for {set f $dummies} {$f < $dummies + $units} {incr f} {
        lassign [lindex $fingers $f] fx1 fy1 fx2 fy2
        paint poly $fx1 $half $fx2 $barlow
        set ax1 [expr {min($ax1, $fx1)}]
        set ax2 [expr {max($ax2, $fx2)}]
    }
    set centre [expr {($ax1 + $ax2) / 2.0}]
    if {$ax2 - $ax1 < 0.33} {
        set ax1 [expr {$centre - 0.165}]
        set ax2 [expr {$centre + 0.165}]
    }
    paint poly $ax1 $barlow $ax2 $barhigh
    set cy1 [expr {$barlow + 0.08}]
    set cy2 [expr {$cy1 + $cont}]
    paint polycont [expr {$ax1 + 0.08}] $cy1 [expr {$ax2 - 0.08}] $cy2
    paint li $ax1 $cy1 $ax2 $cy2
    paint mcon [expr {$ax1 + 0.08}] $cy1 [expr {$ax2 - 0.08}] $cy2
    set gx1 [expr {$ax1 + 0.02}]
    set gx2 [expr {$ax2 - 0.02}]
    if {$gx2 - $gx1 < 0.40} {
        set gx1 [expr {$centre - 0.20}]
        set gx2 [expr {$centre + 0.20}]
    }
    set gate [list $gx1 [expr {$cy1 - 0.03}] $gx2 [expr {$cy2 + 0.03}]]
    paint m1 {*}$gate

    # dummy gates: a contacted bar below the bottom pad row on each side, tied to the ring by li
    set dbarhigh [expr {-$padtop - [rule poly_s]}]
    set dbarlow [expr {$dbarhigh - 0.33}]
    set lowest [expr {-$padtop}]
    set dummy_bars {}
    foreach group [list [list 0 $dummies] [list [expr {$dummies + $units}] $nf]] {
        lassign $group from to
        if {$from >= $to} continue
        set dx1 1e9; set dx2 -1e9
        for {set f $from} {$f < $to} {incr f} {
            lassign [lindex $fingers $f] fx1 fy1 fx2 fy2
            paint poly $fx1 $dbarhigh $fx2 [expr {-$half}]
            set dx1 [expr {min($dx1, $fx1)}]
            set dx2 [expr {max($dx2, $fx2)}]
        }
        set centre [expr {($dx1 + $dx2) / 2.0}]
        if {$dx2 - $dx1 < 0.33} {
            set dx1 [expr {$centre - 0.165}]
            set dx2 [expr {$centre + 0.165}]
        }
        paint poly $dx1 $dbarlow $dx2 $dbarhigh
        set cy2 [expr {$dbarhigh - 0.08}]
        set cy1 [expr {$cy2 - $cont}]
        paint polycont [expr {$dx1 + 0.08}] $cy1 [expr {$dx2 - 0.08}] $cy2
        paint li $dx1 $cy1 $dx2 $cy2
        lappend dummy_bars [list $dx1 $cy1 $dx2 $cy2]
        set lowest $dbarlow
    }

    # source and drain straps on metal 2
    set inset 0.10
    set spans [dict create A [list $inset [expr {$half - $inset}]] B [list [expr {-$half + $inset}] [expr {-$inset}]]]
    set reach [dict create A {1e9 -1e9} B {1e9 -1e9}]
    for {set s 0} {$s <= $nf} {incr s} {
        set net [strip_net $s $units $dummies]
        lassign [lindex $strips $s] sx1 sy1 sx2 sy2
        set cx [expr {($sx1 + $sx2) / 2.0}]
        lassign [dict get $spans $net] y1 y2
        paint via1 [expr {$cx - 0.13}] $y1 [expr {$cx + 0.13}] $y2
        lassign [dict get $reach $net] r1 r2
        dict set reach $net [list [expr {min($r1, $cx - 0.13)}] [expr {max($r2, $cx + 0.13)}]]
    }
    foreach net {A B} {
        lassign [dict get $reach $net] x1 x2
        lassign [dict get $spans $net] y1 y2
        paint m2 $x1 $y1 $x2 $y2
        label $net m2 [expr {($x1 + $x2) / 2.0 - 0.1}] [expr {($y1 + $y2) / 2.0 - 0.1}] \
                      [expr {($x1 + $x2) / 2.0 + 0.1}] [expr {($y1 + $y2) / 2.0 + 0.1}] [expr {$net eq "A" ? 1 : 2}]
    }
    lassign $gate gx1 gy1 gx2 gy2
    label G m1 [expr {($gx1 + $gx2) / 2.0 - 0.05}] $gy1 [expr {($gx1 + $gx2) / 2.0 + 0.05}] $gy2 3

    # guard ring round the array
    lassign [extent $shapes] ex1 ey1 ex2 ey2
    set ix1 [grid [expr {min($ex1, $ax1) - 0.1}]]
    set ix2 [grid [expr {max($ex2, $ax2) + 0.1}]]
    set iy1 [grid [expr {$lowest - 0.1}]]
    set iy2 [grid [expr {$gy2 + 0.1}]]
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
    dict set opts straps [dict create A [concat [dict get $reach A] [dict get $spans A]] \
                                      B [concat [dict get $reach B] [dict get $spans B]]]
    dict set opts devices [switch_array_devices $units $w $l $dummies]
    return $opts
}

# Grid cell: a switch array written out with its views and netlist.
proc pip::switch_array_cell {args} {
    set info [switch_array {*}$args]
    set name [dict get $info name]
    write_views $name
    spice_write [file join [outdir] spice $name.spice] $name {A B G VSS} [dict get $info devices]
    return $info
}

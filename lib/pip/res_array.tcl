# Equal poly segments in parallel or in series, in a p guard ring.

# Kinds: res (p+ poly, sized by -ohms), and hres (high_po 0.69) and xres (xhigh_po),
# both sized by -segments and -l
proc pip::res_rule {name {kind res}} {
    return [rule ${kind}_$name]
}

# segment value, heads included
proc pip::res_segment_ohms {l} {
    set weff [expr {[res_rule w] + [res_rule dw]}]
    return [expr {[res_rule head] + [res_rule sheet] * ($l + [res_rule dl]) / $weff}]
}

proc pip::res_segment_length {ohms} {
    set weff [expr {[res_rule w] + [res_rule dw]}]
    set step [res_rule lstep]
    set l [expr {($ohms - [res_rule head]) * $weff / [res_rule sheet] - [res_rule dl]}]
    return [format %.2f [expr {round($l / $step) * $step}]]
}

# Chooses parallel or series and the segment count that keeps each segment near the
# aimed value; fails when no count up to the limit gives a legal length.
proc pip::res_plan {proc ohms} {
    if {!($ohms > 0)} {
        error "$proc: -ohms must be a positive number of ohms, got '$ohms'"
    }
    set most [res_rule segments]
    set lmin [res_rule lmin]
    set lmax [res_rule lmax]
    set lowest [expr {[res_segment_ohms $lmin] / $most}]
    set highest [expr {[res_segment_ohms $lmax] * $most}]
    need_min $proc ohms $ohms [format %.1f $lowest] \
        "the smallest value that $most parallel segments of $lmin um make,"
    if {$ohms > $highest} {
        error "$proc: -ohms $ohms is above the largest value that $most series segments\
               of $lmax um make, [format %.0f $highest]"
    }

    set aim [res_rule segment]
    if {$ohms < $aim} {
        set mode parallel
        set count [expr {min($most, max(1, round($aim / $ohms)))}]
        set each [expr {$ohms * $count}]
    } else {
        set mode series
        set count [expr {min($most, max(1, round($ohms / $aim)))}]
        set each [expr {$ohms / $count}]
    }
    set l [res_segment_length $each]
    if {$l < $lmin - 1e-9 || $l > $lmax + 1e-9} {
        error "$proc: -ohms $ohms needs $count $mode segments of $l um, outside $lmin to $lmax um"
    }
    return [dict create mode $mode segments $count l $l]
}

# One line per segment: ngspice drops m= on the kit's nested resistor subcircuit.
proc pip::res_array_devices {mode segments l {kind res}} {
    set model [k::model $kind]
    set devices {}
    for {set i 1} {$i <= $segments} {incr i} {
        if {$mode eq "parallel"} {
            set nets {P N}
        } else {
            set nets [list [expr {$i == 1 ? "P" : "n[expr {$i - 1}]"}] \
                           [expr {$i == $segments ? "N" : "n$i"}]]
        }
        lappend devices [list XR$i [concat $nets VSS] $model [k::res_params $kind $l]]
    }
    return $devices
}

# metal 1 pad at each end
proc pip::res_end_pads {shapes} {
    set pads [dict create top {1e9 1e9 -1e9 -1e9} bottom {1e9 1e9 -1e9 -1e9}]
    foreach r [dict get $shapes metal1] {
        lassign $r x1 y1 x2 y2
        set end [expr {$y1 + $y2 > 0 ? "top" : "bottom"}]
        lassign [dict get $pads $end] px1 py1 px2 py2
        dict set pads $end [list [expr {min($px1, $x1)}] [expr {min($py1, $y1)}] \
                                 [expr {max($px2, $x2)}] [expr {max($py2, $y2)}]]
    }
    dict for {end box} $pads {
        dict set pads $end [lmap value $box {grid $value}]
    }
    return $pads
}

proc pip::res_array {args} {
    set opts [getargs pip::res_array {ohms 0 name "" kind res segments 0 l 0} $args]
    kit
    dict with opts {}
    if {$kind ni {res hres xres}} {
        error "pip::res_array: -kind must be res, hres or xres, got '$kind'"
    }
    if {$kind eq "res"} {
        if {$segments != 0 || $l != 0} {
            error "pip::res_array: -kind res is sized by -ohms, not -segments and -l"
        }
        set plan [res_plan pip::res_array $ohms]
        dict with plan {}
        if {$name eq ""} {set name [string map {. p} "pip_res_array_r$ohms"]}
    } else {
        if {$ohms != 0} {
            error "pip::res_array: -kind $kind is sized by -segments and -l, not -ohms"
        }
        need_int pip::res_array segments $segments 1
        set lmin [res_rule lmin $kind]
        set lmax [res_rule lmax $kind]
        if {$l < $lmin - 1e-9 || $l > $lmax + 1e-9} {
            error "pip::res_array: -l $l is outside $lmin to $lmax um for -kind $kind"
        }
        set mode series
        if {$name eq ""} {set name "pip_res_array_[string index $kind 0]${segments}"}
    }

    set device [generate [k::generator $kind] l $l m 1 nx 1 guard 0 {*}[k::generator_options $kind]]
    set shapes [rects $device]
    lassign [lmap value [extent $shapes] {grid $value}] ex1 ey1 ex2 ey2
    set space [res_rule space $kind]
    set pitch [grid [expr {$ex2 - $ex1 + $space}]]
    set width [grid [expr {$segments * $pitch - $space}]]
    set height [grid [expr {$ey2 - $ey1}]]

    # segments in a row from the origin
    new_cell $name
    set ends [res_end_pads $shapes]
    set pads {}
    set oy [grid [expr {-$ey1}]]
    for {set i 0} {$i < $segments} {incr i} {
        set ox [grid [expr {$i * $pitch - $ex1}]]
        place $device seg[expr {$i + 1}] $ox $oy
        set pad [dict create]
        dict for {end box} $ends {
            lassign $box x1 y1 x2 y2
            dict set pad $end [lmap value [list [expr {$x1 + $ox}] [expr {$y1 + $oy}] \
                                                [expr {$x2 + $ox}] [expr {$y2 + $oy}]] {grid $value}]
        }
        lappend pads $pad
    }

    # straps and terminals; links are the metal 1 joints of a chain, n1 first
    set links {}
    set first [lindex $pads 0]
    set last [lindex $pads end]
    if {$mode eq "parallel"} {
        foreach {net end} {P top N bottom} {
            lassign [dict get $first $end] x1 y1
            lassign [lrange [dict get $last $end] 2 3] x2 y2
            paint m1 $x1 $y1 $x2 $y2
            paint m2 $x1 $y1 $x2 $y2
            dict set terminals $net [list $x1 $y1 $x2 $y2]
        }
    } else {
        for {set i 0} {$i < $segments - 1} {incr i} {
            set end [expr {$i % 2 ? "top" : "bottom"}]
            lassign [dict get [lindex $pads $i] $end] x1 y1
            lassign [lrange [dict get [lindex $pads [expr {$i + 1}]] $end] 2 3] x2 y2
            paint m1 $x1 $y1 $x2 $y2
            if {[dict exists $shapes metal2]} {
                # heads with their own metal 2 (SG13G2) are joined on it too, which keeps its area
                paint m2 $x1 $y1 $x2 $y2
            }
            lappend links [list $x1 $y1 $x2 $y2]
        }
        dict set terminals P [dict get $first top]
        dict set terminals N [dict get $last [expr {$segments % 2 ? "bottom" : "top"}]]

        # a terminal smaller than the metal 2 area rule grows away from the body
        dict for {net box} $terminals {
            lassign $box x1 y1 x2 y2
            set short [expr {[rule m2_area] / ($x2 - $x1) - ($y2 - $y1)}]
            if {$short > 0} {
                set short [grid [expr {$short + [rule grid]}]]
                if {$y1 + $y2 > $height} {
                    set y2 [expr {$y2 + $short}]
                } else {
                    set y1 [expr {$y1 - $short}]
                }
            }
            paint m2 $x1 $y1 $x2 $y2
        }
    }

    # vias under the terminals; an xhigh_po head is too narrow for a cut, so it takes a stack
    set inset [rule via_edge]
    dict for {net box} $terminals {
        lassign $box tx1 ty1 tx2 ty2
        foreach pad $pads {
            dict for {end padbox} $pad {
                lassign $padbox x1 y1 x2 y2
                if {!($x1 >= $tx1 && $x2 <= $tx2 && $y1 >= $ty1 && $y2 <= $ty2)} continue
                if {$x2 - $x1 - 2 * $inset >= [rule via1]} {
                    paint via1 [expr {$x1 + $inset}] [expr {$y1 + $inset}] \
                               [expr {$x2 - $inset}] [expr {$y2 - $inset}]
                } else {
                    via_stack m1 m2 [grid [expr {($x1 + $x2) / 2.0}]] [grid [expr {($y1 + $y2) / 2.0}]]
                }
            }
        }
    }

    # guard ring round the row
    set ring [guard_ring -type p -width $width -height $height -name ${name}_ring]
    load_cell $name
    place $ring ring 0 0
    lassign [ring_geometry $width $height] rx1 ry1 rx2 ry2

    # port labels
    foreach net {P N} index {1 2} {
        lassign [dict get $terminals $net] x1 y1 x2 y2
        set cx [grid [expr {($x1 + $x2) / 2.0}]]
        set cy [grid [expr {($y1 + $y2) / 2.0}]]
        label $net m2 [expr {$cx - 0.1}] [expr {$cy - 0.1}] [expr {$cx + 0.1}] [expr {$cy + 0.1}] $index
    }
    set mid [grid [expr {$width / 2.0}]]
    label VSS m1 [expr {$mid - 0.1}] [expr {$ry1 - 0.1}] [expr {$mid + 0.1}] [expr {$ry1 + 0.1}] 3

    return [dict create name $name ohms $ohms mode $mode segments $segments l $l \
                w [res_rule w $kind] ring [list $rx1 $ry1 $rx2 $ry2] \
                outline [lmap value [ring_outline p $width $height] {grid $value}] terminals $terminals \
                links $links devices [res_array_devices $mode $segments $l $kind]]
}

# Grid cell: a resistor array written out with its views and netlist.
proc pip::res_array_cell {args} {
    set info [res_array {*}$args]
    set name [dict get $info name]
    write_views $name
    spice_write [file join [outdir] spice $name.spice] $name {P N VSS} [dict get $info devices]
    return $info
}

# Closed tap rings round a box whose lower left corner is the cell origin.

proc pip::ring_geometry {width height} {
    set gap [rule ring_gap]
    set half [expr {[rule ring_w] / 2.0}]
    set x1 [grid [expr {-$gap - $half}]]
    set y1 [grid [expr {-$gap - $half}]]
    set x2 [grid [expr {$width + $gap + $half}]]
    set y2 [grid [expr {$height + $gap + $half}]]
    return [list $x1 $y1 $x2 $y2]
}

# Outer edge of the ring, for the parent's floorplan.
proc pip::ring_outline {type width height} {
    lassign [ring_geometry $width $height] x1 y1 x2 y2
    set widest [expr {$type eq "n" ? "nwell_w" : "ring_m1_w"}]
    set grow [expr {[rule $widest] / 2.0}]
    return [list [expr {$x1 - $grow}] [expr {$y1 - $grow}] [expr {$x2 + $grow}] [expr {$y2 + $grow}]]
}

proc pip::ring_check {proc type width height} {
    if {$type ni {p n}} {
        error "$proc: -type must be p or n, got '$type'"
    }
    foreach {name value} [list width $width height $height] {
        if {$value <= 0} {error "$proc: -$name must be positive, got '$value'"}
    }
}

proc pip::guard_ring {args} {
    set opts [getargs pip::guard_ring {type p width 4.0 height 4.0 name ""} $args]
    dict with opts {}
    ring_check pip::guard_ring $type $width $height
    kit
    if {$name eq ""} {
        set name [format "pip_ring_%s_%gx%g" $type $width $height]
        set name [string map {. p} $name]
    }
    new_cell $name
    lassign [ring_geometry $width $height] x1 y1 x2 y2
    k::ring_draw $type $x1 $y1 $x2 $y2
    magic::select clear
    return $name
}

# Grid cell: a one-finger switch in its p ring, and for type n an n ring (VDD) round that.
# The switch is there because a cell without a device cannot be compared in LVS.
proc pip::guard_ring_cell {args} {
    set opts [getargs pip::guard_ring_cell {type p name ""} $args]
    dict with opts {}
    ring_check pip::guard_ring_cell $type 1 1
    if {$name eq ""} {set name pip_guard_ring_$type}
    set inner [switch_array -units 1 -dummies 0 -name ${name}_core]
    set ports {A B G VSS}
    new_cell $name
    place ${name}_core core 0 0
    lassign [dict get $inner ring] x1 y1 x2 y2
    set mid [expr {($x1 + $x2) / 2.0}]
    foreach {net box} [dict get $inner straps] {
        lassign $box sx1 sx2 sy1 sy2
        set cx [expr {($sx1 + $sx2) / 2.0}]
        set cy [expr {($sy1 + $sy2) / 2.0}]
        label $net m2 [expr {$cx - 0.1}] [expr {$cy - 0.1}] [expr {$cx + 0.1}] [expr {$cy + 0.1}] [expr {$net eq "A" ? 1 : 2}]
    }
    lassign [dict get $inner gate] gx1 gy1 gx2 gy2
    set gc [expr {($gx1 + $gx2) / 2.0}]
    label G m1 [expr {$gc - 0.05}] $gy1 [expr {$gc + 0.05}] $gy2 3
    label VSS m1 [expr {$mid - 0.1}] [expr {$y1 - 0.1}] [expr {$mid + 0.1}] [expr {$y1 + 0.1}] 4
    if {$type eq "n"} {
        # the n well keeps its spacing to the p tap
        set gap [expr {[rule nwell_w] / 2.0 + [rule ring_space]}]
        set width [expr {$x2 - $x1 + 2 * $gap}]
        set height [expr {$y2 - $y1 + 2 * $gap}]
        set ring [guard_ring -type n -width $width -height $height -name ${name}_ring]
        load_cell $name
        set ox [expr {$x1 - $gap}]
        set oy [expr {$y1 - $gap}]
        place $ring ring $ox $oy
        lassign [ring_geometry $width $height] rx1 ry1 rx2 ry2
        label VDD m1 [expr {$ox + $width / 2.0 - 0.1}] [expr {$oy + $ry1 - 0.1}] \
                     [expr {$ox + $width / 2.0 + 0.1}] [expr {$oy + $ry1 + 0.1}] 5
        lappend ports VDD
    }
    write_views $name
    spice_write [file join [outdir] spice $name.spice] $name $ports \
        [switch_array_devices 1 [dict get $inner w] [dict get $inner l] 0]
    return $name
}

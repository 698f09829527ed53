# Latch rows in um: fet pitch, metal 2 track pitch, space between spans on one track, and the
# first track's centre from the diffusion or the gate pads
proc pip::lo8_latch_pitches {} {
    return {pitch 1.1 track_pitch 0.6 track_s 0.3 track_gap 0.55}
}

proc pip::lo8_latch_ports {} {
    return {D Q CK CKB VDD VSS}
}

proc pip::lo8_latch_reset_ports {} {
    return {D Q CK CKB RST VDD VSS}
}

# Devices of each row from left to right: instance, gate, left strip, right strip, width.
# Series fets sit side by side, so that their middle node is a short metal 2 track. The ring
# latch of size 2 or 3 repeats its input pair and its output fet twice or three times side
# by side (cells/lo8.spice, lo8_latch_x2 and lo8_latch_x3), so that it grows in width and
# not in height. Their input pfets are 8 um (size 2) and 6 um (size 3) a copy against 4 um in
# size 1, because the falling output waits for the pfet stack. The keeper is the same in
# every size.
proc pip::lo8_latch_rows {reset {size 1}} {
    if {$reset} {
        return {
            n {{XMN1 D VSS n1 0.9} {XMN2 CK n1 X 0.9} {XMN5 CKB X n4 0.45} {XMN4 Q n4 VSS 0.45}
               {XMN3 X VSS Q 0.9} {XMN6 RST Q VSS 0.9}}
            p {{XMP1 D VDD p1 1.5} {XMP2 CKB p1 X 1.5} {XMP5 CK X p4 0.5} {XMP4 Q p4 VDD 0.5}
               {XMP3 RST VDD p3 2.5} {XMP6 X p3 Q 2.5}}
        }
    }
    if {$size ni {1 2 3}} {
        error "pip::lo8_latch: size must be one of 1 2 3, got '$size'"
    }
    set n {}
    set p {}
    set wp [dict get {1 4 2 8 3 6} $size]
    for {set i 1} {$i <= $size} {incr i} {
        set tag [expr {$i == 1 ? "" : "_$i"}]
        lappend n [list XMN1$tag D VSS n1 2.5] [list XMN2$tag CK n1 X 2.5]
        lappend p [list XMP1$tag D VDD p1 $wp] [list XMP2$tag CKB p1 X $wp]
    }
    lappend n {XMN5 CKB X n4 0.45} {XMN4 Q n4 VSS 0.45}
    lappend p {XMP5 CK X p4 0.5} {XMP4 Q p4 VDD 0.5}
    for {set i 1} {$i <= $size} {incr i} {
        set tag [expr {$i == 1 ? "" : "_$i"}]
        lappend n [list XMN3$tag X VSS Q 2.5]
        lappend p [list XMP3$tag X VDD Q 5.5]
    }
    return [list n $n p $p]
}

proc pip::lo8_latch_devices {rows} {
    set devices {}
    foreach {type row} $rows {
        set supply [expr {$type eq "n" ? "VSS" : "VDD"}]
        foreach device $row {
            lassign $device instance gate left right w
            lappend devices [list $instance [list $right $gate $left $supply] [k::model ${type}fet] \
                                 [dict create w $w l [rule nfet_lmin]]]
        }
    }
    return $devices
}

# Metal 1 to metal 2 cut at (x, y): metal 1 runs on in y and metal 2 in x.
proc pip::lo8_via1 {x y} {
    set half [expr {[rule via1] / 2.0}]
    set end [expr {$half + [rule via1_end]}]
    paint via1 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    paint m1 [expr {$x - $half}] [expr {$y - $end}] [expr {$x + $half}] [expr {$y + $end}]
    paint m2 [expr {$x - $end}] [expr {$y - $half}] [expr {$x + $end}] [expr {$y + $half}]
}

# One row of fets in its ring, as cell <name>. Strips drop on metal 1 to tracks under the
# row and gates rise to tracks over it, each track reaching its net's column (x) if it has one.
proc pip::lo8_row {name type row columns} {
    set supply [expr {$type eq "n" ? "VSS" : "VDD"}]
    set tap [expr {$type eq "n" ? "p" : "n"}]
    set pitches [lo8_latch_pitches]
    set pitch [dict get $pitches pitch]
    set track_w [rule via1]
    set track_pitch [dict get $pitches track_pitch]
    set column_half [stack_pad via2]
    set via_half [expr {[rule via1] / 2.0}]
    set l [rule nfet_lmin]

    # PARTS
    set placed {}
    set top 0.0
    set x 0.0
    foreach device $row {
        lassign $device instance gate left right w
        set cell [generate [k::generator ${type}fet] w $w l $l nf 1 guard 0 topc 1 botc 1 \
                      viagate 0 full_metal 1]
        set shapes [rects $cell]
        set strips [lsort -real -index 0 [dict get $shapes ${type}diffc]]
        set pad [lindex [lsort -real -index 3 [dict get $shapes polycont]] end]
        set half [expr {$w / 2.0}]
        set strip_half [expr {([lindex $strips 0 2] - [lindex $strips 0 0]) / 2.0 + [rule m1_enc]}]
        lappend placed [list $instance $cell $gate $left $right $x $half $strips $pad [extent $shapes]]
        set top [expr {max($top, [lindex $pad 3] + $half)}]
        set x [expr {$x + $pitch}]
    }

    # PINS: strip and gate x of each net
    set strip_pins [dict create]
    set gate_pins [dict create]
    foreach item $placed {
        lassign $item instance cell gate left right x0 half strips pad
        foreach net [list $left $right] strip $strips {
            lassign $strip sx1 sy1 sx2 sy2
            dict lappend strip_pins $net [grid [expr {$x0 + ($sx1 + $sx2) / 2.0}]]
        }
        lassign $pad px1 py1 px2 py2
        dict lappend gate_pins $gate [grid [expr {$x0 + ($px1 + $px2) / 2.0}]]
    }
    dict unset strip_pins $supply

    # TRACKS: spans with their pads, packed per band
    foreach band {strip gate} {
        set spans {}
        dict for {net xs} [set ${band}_pins] {
            if {[dict exists $columns $net]} {lappend xs [dict get $columns $net]}
            lappend spans $net [list [expr {[tcl::mathfunc::min {*}$xs] - $column_half}] \
                                    [expr {[tcl::mathfunc::max {*}$xs] + $column_half}]]
        }
        set index($band) [channel_tracks $spans [dict get $pitches track_s]]
        set count($band) [llength [lsort -unique [dict values $index($band)]]]
        set span($band) $spans
    }
    set strip_y0 [expr {-[dict get $pitches track_gap]}]
    set gate_y0 [expr {$top + [dict get $pitches track_gap]}]

    new_cell $name
    set reach [dict create]
    foreach item $placed {
        lassign $item instance cell gate left right x0 half
        place $cell $instance $x0 $half
    }

    # STRIPS: down to their tracks, the supply down to the ring
    foreach {net s} $span(strip) {
        set y [expr {$strip_y0 - [dict get $index(strip) $net] * $track_pitch}]
        lassign $s x1 x2
        paint m2 $x1 [expr {$y - $track_w / 2.0}] $x2 [expr {$y + $track_w / 2.0}]
        foreach sx [dict get $strip_pins $net] {
            paint m1 [expr {$sx - $strip_half}] $y [expr {$sx + $strip_half}] 0.1
            lo8_via1 $sx $y
        }
        if {[dict exists $columns $net]} {
            via_stack m2 m3 [dict get $columns $net] $y
            dict lappend reach $net $y
        }
    }

    # GATES: contact on the pad, metal 1 up to the track
    foreach {net s} $span(gate) {
        set y [expr {$gate_y0 + [dict get $index(gate) $net] * $track_pitch}]
        lassign $s x1 x2
        paint m2 $x1 [expr {$y - $track_w / 2.0}] $x2 [expr {$y + $track_w / 2.0}]
        if {[dict exists $columns $net]} {
            via_stack m2 m3 [dict get $columns $net] $y
            dict lappend reach $net $y
        }
    }
    foreach item $placed {
        lassign $item instance cell gate left right x0 half strips pad
        lassign $pad px1 py1 px2 py2
        set gx [grid [expr {$x0 + ($px1 + $px2) / 2.0}]]
        set py1 [expr {$py1 + $half}]
        set py2 [expr {$py2 + $half}]
        set y [expr {$gate_y0 + [dict get $index(gate) $gate] * $track_pitch}]
        paint mcon [expr {$x0 + $px1}] $py1 [expr {$x0 + $px2}] $py2
        paint m1 [expr {$x0 + $px1 - [rule m1_end]}] [expr {$py1 - [rule m1_enc]}] \
                 [expr {$x0 + $px2 + [rule m1_end]}] [expr {$py2 + [rule m1_enc]}]
        paint m1 [expr {$gx - $via_half}] $py1 [expr {$gx + $via_half}] $y
        lo8_via1 $gx $y
    }

    # RING round row and tracks
    set x1 1e9
    set x2 -1e9
    foreach item $placed {
        lassign [lindex $item end] ex1 ey1 ex2 ey2
        set x0 [lindex $item 5]
        set x1 [expr {min($x1, $x0 + $ex1)}]
        set x2 [expr {max($x2, $x0 + $ex2)}]
    }
    foreach band {strip gate} {
        foreach {net s} $span($band) {
            set x1 [expr {min($x1, [lindex $s 0])}]
            set x2 [expr {max($x2, [lindex $s 1])}]
        }
    }
    set margin [rule ring_margin]
    set ix1 [grid [expr {$x1 - $margin}]]
    set ix2 [grid [expr {$x2 + $margin}]]
    set iy1 [grid [expr {$strip_y0 - ($count(strip) - 1) * $track_pitch - $column_half - $margin}]]
    set iy2 [grid [expr {$gate_y0 + ($count(gate) - 1) * $track_pitch + $column_half + $margin}]]
    set width [expr {$ix2 - $ix1}]
    set height [expr {$iy2 - $iy1}]
    set ring [guard_ring -type $tap -width $width -height $height -name ${name}_ring]
    load_cell $name
    place $ring ring $ix1 $iy1
    lassign [ring_geometry $width $height] rx1 ry1 rx2 ry2
    set ring_box [list [expr {$ix1 + $rx1}] [expr {$iy1 + $ry1}] [expr {$ix1 + $rx2}] [expr {$iy1 + $ry2}]]
    if {$tap eq "n"} {
        paint nwell {*}$ring_box
    }

    # supply strips straight down onto the ring
    foreach item $placed {
        lassign $item instance cell gate left right x0 half strips
        foreach net [list $left $right] strip $strips {
            if {$net ne $supply} continue
            set sx [expr {$x0 + ([lindex $strip 0] + [lindex $strip 2]) / 2.0}]
            paint m1 [expr {$sx - $strip_half}] [lindex $ring_box 1] [expr {$sx + $strip_half}] 0.1
        }
    }

    lassign [ring_outline $tap $width $height] ox1 oy1 ox2 oy2
    return [dict create name $name ring $ring_box reach $reach \
                outline [list [expr {$ix1 + $ox1}] [expr {$iy1 + $oy1}] [expr {$ix1 + $ox2}] [expr {$iy1 + $oy2}]]]
}

# Latch after the subcircuit of the same name in cells/lo8.spice: the nfet row in its p ring
# at the bottom, the pfet row in its n ring over it, and a metal 3 column for every net that
# leaves a row.
proc pip::lo8_latch {args} {
    set opts [getargs pip::lo8_latch {reset 0 size 1 name ""} $args]
    dict with opts {}
    kit
    if {$reset && $size != 1} {error "pip::lo8_latch: the synchroniser latch has one size"}
    if {$name eq ""} {
        set name [expr {$reset ? "lo8_latch_reset" : ($size == 1 ? "lo8_latch" : "lo8_latch_x$size")}]
    }
    dict set opts name $name
    set ports [expr {$reset ? [lo8_latch_reset_ports] : [lo8_latch_ports]}]
    set rows [lo8_latch_rows $reset $size]
    set pitch [dict get [lo8_latch_pitches] pitch]

    # COLUMNS: over the fet that the net gates in the nfet row
    set columns [dict create]
    set x 0.0
    foreach device [dict get $rows n] {
        dict set columns [lindex $device 1] [grid $x]
        set x [expr {$x + $pitch}]
    }

    # ROWS: pfets mirrored over the nfets, so that both gate bands meet in the middle and the
    # clock columns stay short
    set nrow [lo8_row ${name}_n n [dict get $rows n] $columns]
    set prow [lo8_row ${name}_p p [dict get $rows p] $columns]
    new_cell $name
    place ${name}_n n 0 0
    set ny2 [lindex [dict get $nrow outline] 3]
    set py0 [grid [expr {$ny2 + [rule ring_space] + [lindex [dict get $prow outline] 3]}]]
    place ${name}_p p 0 $py0 v

    # COLUMNS on metal 3
    set points [dict create]
    dict for {net x} $columns {
        set ys [dict get [dict get $nrow reach] $net]
        if {[dict exists [dict get $prow reach] $net]} {
            foreach y [dict get [dict get $prow reach] $net] {lappend ys [expr {$py0 - $y}]}
        }
        set low [tcl::mathfunc::min {*}$ys]
        set high [tcl::mathfunc::max {*}$ys]
        paint m3 [expr {$x - 0.15}] $low [expr {$x + 0.15}] $high
        if {$net in $ports} {
            via_stack m3 m4 $x $low
            dict set points $net [list $x [grid $low]]
        }
    }

    # SUPPLIES: VSS at the p ring's lower left corner, VDD at the n ring's lower right
    lassign [dict get $nrow ring] nx1 ny1 nx2 ny2
    lassign [dict get $prow ring] px1 py1 px2 py2
    set vdd [list [grid $px2] [grid [expr {$py0 - $py2}]]]
    set vss [list [grid $nx1] [grid $ny1]]
    via_stack m1 m4 {*}$vss
    via_stack m1 m4 {*}$vdd
    dict set points VSS $vss
    dict set points VDD $vdd

    # PORTS
    set stubs [gm_stubs $points $ports [grid [expr {$ny1 - 0.6}]]]
    return [dict merge $opts $stubs [dict create devices [lo8_latch_devices $rows]]]
}

proc pip::lo8_latch_cell {args} {
    return [write_cell [lo8_latch {*}$args] [lo8_latch_ports]]
}

proc pip::lo8_latch_reset_cell {args} {
    return [write_cell [lo8_latch -reset 1 {*}$args] [lo8_latch_reset_ports]]
}

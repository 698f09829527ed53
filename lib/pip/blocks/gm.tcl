# Gm unit: an AC-coupled inverter with its gates biased apart through xhigh_po resistors.

namespace eval pip {
    variable gm_gap 3.0                     ;# space between the parts of a unit, and between units
}

proc pip::gm_params {} {
    return [dict create w 5.5 l 0.55 fingers 4 cap_w 24.0 cap_l 24.0 res_segments 8 res_l 42.5]
}

proc pip::gm_ports {} {
    return {IN OUT VBN VBP VDD VSS}
}

proc pip::gm_replica_ports {} {
    return {RO VBN VBP VDD VSS}
}

# Series xhigh_po segments from one net to another, as res_array draws them
proc pip::gm_chain {prefix from to segments l} {
    set devices {}
    for {set i 1} {$i <= $segments} {incr i} {
        set a [expr {$i == 1 ? $from : "[string tolower $prefix]$i"}]
        set b [expr {$i == $segments ? $to : "[string tolower $prefix][expr {$i + 1}]"}]
        lappend devices [list X$prefix$i [list $a $b VSS] [k::model xres] [dict create l [format %g $l]]]
    }
    return $devices
}

proc pip::gm_devices {params} {
    dict with params {}
    set fet [dict create w $w l $l m $fingers]
    set cap [dict create w [format %g $cap_w] l [format %g $cap_l]]
    return [concat [list \
        [list XMN {OUT GATEN VSS VSS} [k::model nfet] $fet] \
        [list XMP {OUT GATEP VDD VDD} [k::model pfet] $fet] \
        [list XCN {GATEN IN} [k::model mim] $cap] \
        [list XCP {GATEP IN} [k::model mim] $cap]] \
        [gm_chain RN VBN GATEN $res_segments $res_l] \
        [gm_chain RP VBP GATEP $res_segments $res_l]]
}

proc pip::gm_replica_devices {params} {
    dict with params {}
    set fet [dict create w $w l $l m $fingers]
    return [list \
        [list XMN {RO VBN VSS VSS} [k::model nfet] $fet] \
        [list XMP {RO VBP VDD VDD} [k::model pfet] $fet]]
}

# PFET: one device of fet_row
proc pip::gm_pfet {name w l fingers} {
    set row [fet_row $name pfet $l [list [list $w $fingers]]]
    set fet [lindex [dict get $row fets] 0]
    return [dict create name $name gate [dict get $fet gate] ring [dict get $row ring] \
                straps [dict get $fet straps]]
}

# Via stack on a ring side, with a metal 2 bar from the strap out to it.
proc pip::gm_tie {x0 y0 strap ringx} {
    lassign $strap sx1 sx2 sy1 sy2
    set y [expr {$y0 + ($sy1 + $sy2) / 2.0}]
    set inner [expr {$ringx < $x0 + $sx1 ? $x0 + $sx1 + 0.3 : $x0 + $sx2 - 0.3}]
    paint m2 [expr {min($inner, $ringx)}] [expr {$y - 0.3}] [expr {max($inner, $ringx)}] [expr {$y + 0.3}]
    via_stack m1 m2 $ringx $y
}

# The unit's nfet in a p ring and pfet in an n ring, as cells <name>_nfet and <name>_pfet
proc pip::gm_fets {name params} {
    dict with params {}
    set nfet [switch_array -units $fingers -w $w -l $l -dummies 0 -name ${name}_nfet]
    set pfet [gm_pfet ${name}_pfet $w $l $fingers]
    return [list $nfet $pfet]
}

# Both fets placed: drains down on metal 3 to a bar below the rings, sources out to their
# rings, and the points where the OUT, VSS and VDD stubs leave for the bottom edge.
proc pip::gm_inverter {nfet nx0 ny0 pfet px0 py0 out_x} {
    set edge [rule via_edge]
    lassign [dict get $nfet ring] nrx1 nry1 nrx2 nry2
    lassign [dict get $pfet ring] prx1 pry1 prx2 pry2

    # OUT
    set out_y [expr {min($ny0 + $nry1, $py0 + $pry1) - 2.0}]
    set xs [list $out_x]
    foreach {fet x0 y0} [list $nfet $nx0 $ny0 $pfet $px0 $py0] {
        lassign [dict get $fet straps B] sx1 sx2 sy1 sy2
        via_plate m2 m3 [expr {$x0 + $sx1 + $edge}] [expr {$y0 + $sy1 + $edge}] \
                        [expr {$x0 + $sx2 - $edge}] [expr {$y0 + $sy2 - $edge}]
        paint m3 [expr {$x0 + $sx1}] [expr {$out_y - 0.5}] [expr {$x0 + $sx2}] [expr {$y0 + $sy2}]
        lappend xs [expr {$x0 + $sx1}] [expr {$x0 + $sx2}]
    }
    paint m3 [tcl::mathfunc::min {*}$xs] [expr {$out_y - 0.5}] [tcl::mathfunc::max {*}$xs] [expr {$out_y + 0.5}]
    via_stack m3 m4 $out_x $out_y

    # VSS AND VDD
    gm_tie $nx0 $ny0 [dict get $nfet straps A] [expr {$nx0 + $nrx1}]
    gm_tie $px0 $py0 [dict get $pfet straps A] [expr {$px0 + $prx2}]
    set vss [list [expr {$nx0 + $nrx1 + 0.8}] [expr {$ny0 + $nry1}]]
    set vdd [list [expr {$px0 + $prx2 - 0.8}] [expr {$py0 + $pry1}]]
    via_stack m1 m4 {*}$vss
    via_stack m1 m4 {*}$vdd
    return [dict create OUT [list $out_x $out_y] VSS $vss VDD $vdd]
}

# Metal 4 stubs from each port's point down to the bottom edge, labelled there. Returns
# what the array needs of the cell.
proc pip::gm_stubs {points ports bottom} {
    dict for {net point} $points {
        lassign $point x y
        paint m4 [expr {$x - 0.3}] $bottom [expr {$x + 0.3}] $y
        label $net m4 [expr {$x - 0.2}] $bottom [expr {$x + 0.2}] [expr {$bottom + 0.4}] \
            [expr {[lsearch $ports $net] + 1}]
    }
    return [dict create ports $points bottom $bottom]
}

proc pip::gm_unit {args} {
    set opts [getargs pip::gm_unit {name gm_unit} $args]
    dict with opts {}
    kit
    set params [gm_params]
    set ports [gm_ports]
    variable gm_gap
    set gap $gm_gap

    # PARTS
    lassign [gm_fets $name $params] nfet pfet
    set res [res_array -kind xres -segments [dict get $params res_segments] \
                 -l [dict get $params res_l] -name ${name}_res]
    set cap [generate [k::generator mim] w [dict get $params cap_w] l [dict get $params cap_l] \
                 nx 1 ny 1 bconnect 1 tconnect 1]
    set capshapes [rects $cap]
    lassign [extent $capshapes] cx1 cy1 cx2 cy2
    lassign [lindex [dict get $capshapes mimcapcontact] 0] mx1 my1 mx2 my2
    lassign [dict get $res outline] ox1 oy1 ox2 oy2
    set terminals [dict get $res terminals]

    # FLOORPLAN: RN, CN, RP, CP in a row, each fet under its capacitor
    lassign [dict get $terminals N] tx1 ty1 tx2 ty2
    set top_y [grid [expr {($ty1 + $ty2) / 2.0}]]
    set cap_y [grid [expr {$top_y - 6.0}]]
    set rn_x 0.0
    set cn_x [grid [expr {$ox2 + $gap - $cx1}]]
    set rp_x [grid [expr {$cn_x + $cx2 + $gap - $ox1}]]
    set cp_x [grid [expr {$rp_x + $ox2 + $gap - $cx1}]]
    set fet_top [expr {$cap_y + $cy1 - $gap}]

    new_cell $name
    place ${name}_res rn $rn_x 0
    place ${name}_res rp $rp_x 0
    place $cap cn $cn_x $cap_y
    place $cap cp $cp_x $cap_y
    lassign [dict get $nfet ring] nrx1 nry1 nrx2 nry2
    set nx0 [grid [expr {$cn_x - ($nrx1 + $nrx2) / 2.0}]]
    set ny0 [grid [expr {$fet_top - $nry2 - 0.5}]]
    place ${name}_nfet nfet $nx0 $ny0
    lassign [dict get $pfet ring] prx1 pry1 prx2 pry2
    set px0 [grid [expr {$cp_x - ($prx1 + $prx2) / 2.0}]]
    set py0 [grid [expr {$fet_top - $pry2 - 1.0}]]
    place ${name}_pfet pfet $px0 $py0
    set points [gm_inverter $nfet $nx0 $ny0 \
                    $pfet $px0 $py0 [grid [expr {$nx0 + $nrx2 + 1.5}]]]

    # GATES: resistor chain's N end over to the top plate, gate up into it
    foreach {rx cx fet x0 y0} [list $rn_x $cn_x $nfet $nx0 $ny0 $rp_x $cp_x $pfet $px0 $py0] {
        set x [grid [expr {$rx + ($tx1 + $tx2) / 2.0}]]
        via_stack m2 m4 $x $top_y
        paint m4 [expr {$x - 0.3}] [expr {$top_y - 0.3}] [expr {$cx + $mx1 + 1.0}] [expr {$top_y + 0.3}]
        lassign [dict get $fet gate] gx1 gy1 gx2 gy2
        riser m1 m4 [expr {$x0 + ($gx1 + $gx2) / 2.0}] [expr {$y0 + ($gy1 + $gy2) / 2.0}] $cap_y
    }

    # VBN AND VBP: chain's P end
    lassign [dict get $terminals P] px1 py1 px2 py2
    foreach {net rx} [list VBN $rn_x VBP $rp_x] {
        set x [grid [expr {$rx + ($px1 + $px2) / 2.0}]]
        via_stack m2 m4 $x $top_y
        dict set points $net [list $x $top_y]
    }

    # IN: bottom plates joined on metal 3 across RP
    set in_y [expr {$cap_y + $cy1 + 3.0}]
    set in_x [grid [expr {$rp_x + ($ox1 + $ox2) / 2.0}]]
    paint m3 [expr {$cn_x + $cx2 - 1.0}] [expr {$in_y - 1.0}] [expr {$cp_x + $cx1 + 1.0}] [expr {$in_y + 1.0}]
    via_stack m3 m4 $in_x $in_y
    dict set points IN [list $in_x $in_y]

    # RESISTOR RINGS: to the nfet ring on metal 1
    set tie_y [expr {$ny0 + ($nry1 + $nry2) / 2.0}]
    lassign [dict get $res ring] rx1 ry1 rx2 ry2
    paint m1 [expr {$rn_x + $rx2 - 0.15}] [expr {$tie_y - 0.15}] [expr {$nx0 + $nrx1 + 0.15}] [expr {$tie_y + 0.15}]
    paint m1 [expr {$nx0 + $nrx2 - 0.15}] [expr {$tie_y - 0.15}] [expr {$rp_x + $rx1 + 0.15}] [expr {$tie_y + 0.15}]

    # PORTS
    set stubs [gm_stubs $points $ports [grid [expr {$oy1 + 0.4}]]]
    return [dict merge $opts $stubs [dict create params $params devices [gm_devices $params]]]
}

# Replica inverter: the unit's fets with their gates straight on VBN and VBP
proc pip::gm_replica {args} {
    set opts [getargs pip::gm_replica {name gm_replica} $args]
    dict with opts {}
    kit
    set params [gm_params]
    set ports [gm_replica_ports]
    variable gm_gap
    set gap $gm_gap

    lassign [gm_fets $name $params] nfet pfet
    lassign [dict get $nfet ring] nrx1 nry1 nrx2 nry2
    lassign [dict get $pfet ring] prx1 pry1 prx2 pry2

    # nfet, a gap for RO, then the pfet, tops level
    new_cell $name
    set nx0 [grid [expr {-$nrx1 + 0.5}]]
    set ny0 [grid [expr {-$nry2}]]
    set px0 [grid [expr {$nx0 + $nrx2 + 2 * $gap - $prx1}]]
    set py0 [grid [expr {-$pry2}]]
    place ${name}_nfet nfet $nx0 $ny0
    place ${name}_pfet pfet $px0 $py0
    set points [gm_inverter $nfet $nx0 $ny0 \
                    $pfet $px0 $py0 [grid [expr {$nx0 + $nrx2 + $gap}]]]
    dict set points RO [dict get $points OUT]
    dict unset points OUT

    # GATES: down over each fet to the bottom edge
    foreach {net fet x0 y0} [list VBN $nfet $nx0 $ny0 VBP $pfet $px0 $py0] {
        lassign [dict get $fet gate] gx1 gy1 gx2 gy2
        set x [grid [expr {$x0 + ($gx1 + $gx2) / 2.0}]]
        set y [expr {$y0 + ($gy1 + $gy2) / 2.0}]
        via_stack m1 m4 $x $y
        dict set points $net [list $x $y]
    }

    set stubs [gm_stubs $points $ports [grid [expr {[lindex [dict get $points RO] 1] - 1.5}]]]
    return [dict merge $opts $stubs [dict create params $params devices [gm_replica_devices $params]]]
}

proc pip::gm_unit_cell {args} {
    return [write_cell [gm_unit {*}$args] [gm_ports]]
}

proc pip::gm_replica_cell {args} {
    return [write_cell [gm_replica {*}$args] [gm_replica_ports]]
}

# Outputs of the units on node BB<node>, one entry a unit, for counts a:b:a. I takes BB0
# and BB4 with weight b and their neighbours with a; Q is the same two phases on.
proc pip::gm_node_outputs {node a b} {
    set outputs {}
    foreach {path shift} {I 0 Q 2} {
        set k [expr {($node - $shift + 8) % 8}]
        set count [expr {$k % 4 == 0 ? $b : ($k % 2 ? $a : 0)}]
        set sign [expr {$k in {7 0 1} ? "P" : "N"}]
        lappend lists [lrepeat $count $path$sign]
    }
    # the two lists interleaved, so that each output spreads over the row
    lassign $lists first second
    while {[llength $first] || [llength $second]} {
        foreach list {first second} {
            if {[llength [set $list]]} {
                lappend outputs [lindex [set $list] 0]
                set $list [lrange [set $list] 1 end]
            }
        }
    }
    return $outputs
}

# Channel tracks under a row, bottom up, with their widths in um
proc pip::gm_tracks {} {
    return {VSS 8.0 VDD 8.0 VBN 1.0 VBP 1.0 RO 1.0 BB 1.0 IP 1.0 IN 1.0 QP 1.0 QN 1.0 IBIAS 1.0}
}

proc pip::gm_array_ports {} {
    return {BB0 BB1 BB2 BB3 BB4 BB5 BB6 BB7 IP IN QP QN IBIAS VDD VSS}
}

# Track nets that run up the left side of the array, with their widths in um. A unit's
# current moves 2.7 % a millivolt of supply drop, so the supply spines are wide and fed at
# mid-height, where their pins are.
proc pip::gm_spines {} {
    return {VSS 40.0 VDD 40.0 VBN 1.0 VBP 1.0 RO 1.0 IP 1.0 IN 1.0 QP 1.0 QN 1.0}
}

# Metal 4 from a cell's port down or up to its track, with a via onto the track
proc pip::gm_drop {x from track_y} {
    paint m4 [expr {$x - 0.3}] [expr {min($from, $track_y)}] [expr {$x + 0.3}] [expr {max($from, $track_y)}]
    via_stack m3 m4 $x $track_y
}

# Gm units of one weight set: a row per BB node with a replica inverter at each end, a channel
# of tracks under each row, and the bias cell under the lowest channel.
proc pip::gm_array {args} {
    set opts [getargs pip::gm_array {a 5 b 7 size 1 name ""} $args]
    dict with opts {}
    kit
    foreach key {a b size} {need_int pip::gm_array $key [set $key] 1}
    if {$name eq ""} {set name gm_s$size}
    dict set opts name $name
    set ports [gm_array_ports]
    variable gm_gap
    set gap $gm_gap
    set space 1.0

    # PARTS
    set info(gm_unit) [gm_unit -name gm_unit]
    set info(gm_replica) [gm_replica -name gm_replica]
    set bias [gm_bias -name gm_bias]
    foreach cell {gm_unit gm_replica gm_bias} {
        lassign [bbox $cell] x1 y1 x2 y2
        set box($cell) [list $x1 $y1 $x2 $y2]
        set width($cell) [expr {$x2 - $x1}]
        set height($cell) [expr {$y2 - $y1}]
    }
    set row_h [expr {max($height(gm_unit), $height(gm_replica))}]

    # CHANNEL: track centres above the channel's foot, clear of the MIM capacitors below
    set y [expr {[rule capm_m3] - $space}]
    foreach {net w} [gm_tracks] {
        dict set offset $net [expr {$y + $space + $w / 2.0}]
        dict set track_w $net $w
        set y [expr {$y + $space + $w}]
    }
    set channel_h [grid [expr {$y + $space}]]

    # ROWS: the cells of each node's row, replicas at the ends
    set longest 0.0
    for {set node 0} {$node < 8} {incr node} {
        set row [list [list gm_replica {}]]
        foreach out [gm_node_outputs $node [expr {$a * $size}] [expr {$b * $size}]] {
            lappend row [list gm_unit $out]
        }
        lappend row [list gm_replica {}]
        set w [expr {-$gap}]
        foreach item $row {set w [expr {$w + $width([lindex $item 0]) + $gap}]}
        set rows($node) $row
        set row_w($node) $w
        set longest [expr {max($longest, $w)}]
    }
    set inner [grid [expr {$longest / 2.0 + $gap}]]

    # SPINES: outwards from the rows on the left
    set x [expr {-$inner - $gap}]
    foreach {net w} [gm_spines] {
        dict set left $net [grid [expr {$x - $w / 2.0}]]
        dict set spine_w $net $w
        set x [expr {$x - $w - 2 * $space}]
    }
    set pin_x [grid [expr {$x - $gap}]]

    new_cell $name

    # BIAS under channel 0
    lassign $box(gm_bias) bx1 by1 bx2 by2
    set bias_x [grid [expr {-($bx1 + $bx2) / 2.0}]]
    set bias_y [grid [expr {-$by2 - $space}]]
    place gm_bias bias $bias_x $bias_y

    set foot 0.0
    set instances {}
    for {set node 0} {$node < 8} {incr node} {
        set base [grid [expr {$foot + $channel_h}]]

        # tracks
        set track [dict create]
        dict for {net off} $offset {
            if {$net eq "IBIAS" && $node > 0} continue
            set ty [grid [expr {$foot + $off}]]
            dict set track $net $ty
            set w2 [expr {[dict get $track_w $net] / 2.0}]
            if {$net in {BB IBIAS}} {
                set x1 $pin_x
            } else {
                set x1 [expr {[dict get $left $net] - [dict get $spine_w $net] / 2.0}]
            }
            paint m3 $x1 [expr {$ty - $w2}] $inner [expr {$ty + $w2}]
        }
        set tracks($node) $track

        # cells, bottoms on the row's base, each port dropped to its track
        set x [expr {-$row_w($node) / 2.0}]
        set index 0
        foreach item $rows($node) {
            lassign $item cell out
            lassign $box($cell) cx1 cy1 cx2 cy2
            set ox [grid [expr {$x - $cx1}]]
            set oy [grid [expr {$base - $cy1}]]
            set instance [string map {gm_ X} $cell]_${node}_$index
            place $cell $instance $ox $oy
            set bottom [expr {$oy + [dict get $info($cell) bottom]}]
            set nets {}
            dict for {port point} [dict get $info($cell) ports] {
                set net [dict get {IN BB OUT OUT VBN VBN VBP VBP VDD VDD VSS VSS RO RO} $port]
                if {$net eq "OUT"} {set net $out}
                gm_drop [expr {$ox + [lindex $point 0]}] $bottom [dict get $track $net]
            }
            set pins [expr {$cell eq "gm_unit" ? [list BB$node $out VBN VBP VDD VSS] : {RO VBN VBP VDD VSS}}]
            lappend instances [list $instance $pins $cell {}]
            set x [expr {$x + $width($cell) + $gap}]
            incr index
        }

        # spines onto the tracks, BB pin at the left end
        dict for {net sx} $left {
            set w2 [expr {min([dict get $spine_w $net], [dict get $track_w $net]) / 2.0 - [rule via_edge]}]
            set ty [dict get $track $net]
            via_plate m3 m4 [expr {$sx - $w2}] [expr {$ty - $w2}] [expr {$sx + $w2}] [expr {$ty + $w2}]
        }
        if {$node == 4} {set middle [dict get $track VDD]}
        set ty [dict get $track BB]
        label BB$node m3 $pin_x [expr {$ty - 0.5}] [expr {$pin_x + 0.4}] [expr {$ty + 0.5}] \
            [expr {[lsearch $ports BB$node] + 1}]
        set foot [expr {$base + $row_h}]
    }

    # bias pins up to channel 0
    dict for {port point} [dict get $bias ports] {
        lassign $point px py
        gm_drop [expr {$bias_x + $px}] [expr {$bias_y + $py}] [dict get $tracks(0) $port]
    }
    lappend instances [list Xbias {IBIAS VBN VBP RO VDD VSS} gm_bias {}]
    set ty [dict get $tracks(0) IBIAS]
    label IBIAS m3 $pin_x [expr {$ty - 0.5}] [expr {$pin_x + 0.4}] [expr {$ty + 0.5}] \
        [expr {[lsearch $ports IBIAS] + 1}]

    # spines from channel 0 up past the top row; supply pins at channel 4, the rest at the top
    set low [expr {[dict get $tracks(0) VSS] - 4.5}]
    set top [grid [expr {$foot + 1.0}]]
    dict for {net sx} $left {
        set w2 [expr {[dict get $spine_w $net] / 2.0}]
        paint m4 [expr {$sx - $w2}] $low [expr {$sx + $w2}] $top
        if {$net ni $ports} continue
        set y [expr {$net in {VSS VDD} ? $middle : $top - 0.2}]
        label $net m4 [expr {$sx - $w2}] [expr {$y - 0.2}] [expr {$sx + $w2}] [expr {$y + 0.2}] \
            [expr {[lsearch $ports $net] + 1}]
    }

    # names for the bias nets, so that a bench can reach them
    foreach net {VBN VBP RO} {
        set ty [dict get $tracks(0) $net]
        label $net m3 [expr {$inner - 1.4}] [expr {$ty - 0.2}] [expr {$inner - 1.0}] [expr {$ty + 0.2}]
    }

    dict set opts devices $instances
    return $opts
}

proc pip::gm_array_cell {args} {
    return [write_cell [gm_array {*}$args] [gm_array_ports]]
}

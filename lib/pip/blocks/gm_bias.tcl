# Gm bias: the IBIAS diode, the VDD/2 divider and the amplifier that holds the replicas at VDD/2.

proc pip::gm_bias_params {} {
    return [dict create unit_w 5.5 unit_l 0.55 pair_w 2.5 pair_l 1.0 pair_units 4 \
                load_w 2.5 load_l 2.0 res_l 44.0 divider 8 cap_w 24.0 cap_l 24.0]
}

proc pip::gm_bias_ports {} {
    return {IBIAS VBN VBP RO VDD VSS}
}

# A primitive's devices under a prefix, with its nets renamed by map
proc pip::gm_bias_rename {devices prefix map} {
    return [lmap device $devices {
        lassign $device instance nets model params
        set nets [lmap net $nets {
            if {[dict exists $map $net]} {dict get $map $net} else {set net}
        }]
        list X$prefix[string range $instance 1 end] $nets $model $params
    }]
}

proc pip::gm_bias_devices {params} {
    dict with params {}
    set unit [dict create w [format %g $unit_w] l [format %g $unit_l] m 1]
    set load [dict create w [format %g $load_w] l [format %g $load_l] m 1]
    set tap [expr {$divider / 2}]
    set chain [dict create P VDD N VSS n$tap reference]
    for {set i 1} {$i < $divider} {incr i} {
        if {$i != $tap} {dict set chain n$i divider_$i}
    }
    set devices [list \
        [list XDIODE {IBIAS IBIAS VSS VSS} [k::model nfet] $unit] \
        [list XFILTER {IBIAS VBN VSS} [k::model hres] [dict create l [format %g $res_l]]]]
    lappend devices {*}[gm_bias_rename [res_array_devices series $divider [format %g $res_l] hres] \
                            DIVIDER_ $chain]
    lappend devices [list XTAIL {tail VBN VSS VSS} [k::model nfet] $unit]
    lappend devices {*}[gm_bias_rename [cc_pair_devices ABBA $pair_units $pair_w [format %g $pair_l] 0] \
                            INPUT_ {DA mirror DB VBP GA RO GB reference S tail}]
    lappend devices \
        [list XLOAD_DIODE {mirror mirror VDD VDD} [k::model pfet] $load] \
        [list XLOAD_OUT {VBP mirror VDD VDD} [k::model pfet] $load] \
        [list XCOMPENSATION {VBP RO} [k::model mim] [dict create w [format %g $cap_w] l [format %g $cap_l]]]
    return $devices
}

proc pip::gm_bias {args} {
    set opts [getargs pip::gm_bias {name gm_bias} $args]
    dict with opts {}
    kit
    set params [gm_bias_params]
    set ports [gm_bias_ports]
    dict with params {}

    # PARTS
    set filter [res_array -kind hres -segments 1 -l $res_l -name ${name}_filter]
    set chain [res_array -kind hres -segments $divider -l $res_l -name ${name}_divider]
    set nfet [switch_array -units 1 -w $unit_w -l $unit_l -dummies 0 -name ${name}_nfet]
    set pair [cc_pair -pattern ABBA -units $pair_units -w $pair_w -l $pair_l -dummies 0 -name ${name}_pair]
    set pfet [gm_pfet ${name}_pfet $load_w $load_l 1]
    set cap [generate [k::generator mim] w $cap_w l $cap_l nx 1 ny 1 bconnect 1 tconnect 1]
    set capshapes [rects $cap]
    lassign [extent $capshapes] cx1 cy1 cx2 cy2
    lassign [lindex [dict get $capshapes mimcapcontact] 0] mx1 my1 mx2 my2
    set strips [lmap r [dict get $capshapes metal4] {
        if {[lindex $r 0] > $mx2 && [lindex $r 3] - [lindex $r 1] > 10.0} {set r} else continue}]
    lassign [extent [dict create m4 $strips]] bx1 by1 bx2 by2

    lassign [centre [dict get $filter terminals P]] filter_x top_y
    lassign [centre [dict get $filter terminals N]] - bottom_y
    lassign [dict get $filter outline] fx1 fy1 fx2 fy2
    lassign [dict get $filter ring] frx1 fry1 frx2 fry2
    lassign [dict get $nfet ring] nrx1 nry1 nrx2 nry2
    lassign [centre [dict get $nfet gate]] gate_x gate_y
    lassign [strap_centre [dict get $nfet straps B]] drain_x drain_y
    set row [dict get $pair row]
    lassign [dict get $row ring] prx1 pry1 prx2 pry2
    lassign [dict get $pfet ring] lrx1 lry1 lrx2 lry2
    lassign [centre [dict get $pfet gate]] load_gate_x load_gate_y
    lassign [strap_centre [dict get $pfet straps B]] load_drain_x load_drain_y
    set well [expr {[rule nwell_w] / 2.0}]
    set rim [expr {[rule ring_m1_w] / 2.0}]     ;# ring metal 1 past its centre line

    # FLOORPLAN
    # Left to right: filter, diode over tail, the amplifier under the capacitor, divider.
    # Each port rises straight from its net, so the columns are spread until the ports,
    # 2 um wide, keep 3 um between them.
    set pitch 5.2
    set gap 1.5
    set nfet_x [grid [expr {max($fx2 + $gap + $rim - $nrx1, $filter_x + $pitch - $gate_x)}]]
    set column_x [grid [expr {$nfet_x + $nrx2 + $rim + $gap - $cx1}]]
    set ro_x [expr {$column_x + $bx1 + 1.0}]
    lassign [dict get $chain terminals P] x1 y1 x2 y2
    set chain_x [grid [expr {max($column_x + $cx2 + $gap - [lindex [dict get $chain outline] 0], \
                                 $ro_x + $pitch - ($x1 + $x2) / 2.0)}]]
    set cap_y [grid [expr {$fy2 - $cy2}]]
    set pair_y [grid [expr {$cap_y + $cy1 - 2.0 - $pry2 - $rim}]]
    set load_y [grid [expr {$pair_y + $pry1 - $rim - 1.3 - $well - $lry2}]]
    set diode_y [grid [expr {$top_y - $gate_y}]]
    set tail_y [grid [expr {$pair_y - $drain_y}]]

    # pair taps in its own coordinates: S at the left end, then mirror, VBP and reference
    lassign [dict get $row straps S] sx1 sy1 sx2 sy2
    set source_x [expr {$sx1 + 0.35}]
    set vbp_x 3.0
    set load_pitch [expr {$lrx2 - $lrx1 + 2 * $well}]
    set out_x [grid [expr {$column_x + $vbp_x - $load_drain_x}]]
    set mirror_x [grid [expr {$out_x - $load_pitch}]]
    set reference_x 5.5
    set ro_tap 0.0

    new_cell $name
    place ${name}_filter filter 0 0
    place ${name}_divider divider $chain_x 0
    place ${name}_nfet diode $nfet_x $diode_y
    place ${name}_nfet tail $nfet_x $tail_y
    place ${name}_pair pair $column_x $pair_y
    place ${name}_pfet load_diode $mirror_x $load_y
    place ${name}_pfet load_out $out_x $load_y
    place $cap compensation $column_x $cap_y
    set top [expr {max($fy2, $cap_y + $cy2) + 0.5}]

    # IBIAS: filter top to the diode's gate and drain
    via_stack m2 m4 $filter_x $top_y
    set vbn_x [expr {$nfet_x + $gate_x}]
    via_stack m1 m3 $vbn_x $top_y
    paint m3 $filter_x [expr {$top_y - 0.3}] [expr {$nfet_x + $drain_x + 0.3}] [expr {$top_y + 0.3}]
    riser m2 m3 [expr {$nfet_x + $drain_x}] [expr {$diode_y + $drain_y}] $top_y
    paint m4 [expr {$filter_x - 0.3}] $top_y [expr {$filter_x + 0.3}] $top

    # VBN: down the nfet column from the port to the tail gate and the filter bottom
    via_stack m1 m4 $vbn_x [expr {$tail_y + $gate_y}]
    paint m4 [expr {$vbn_x - 0.3}] $bottom_y [expr {$vbn_x + 0.3}] $top
    via_stack m3 m4 $vbn_x $bottom_y
    via_stack m2 m3 $filter_x $bottom_y
    paint m3 $filter_x [expr {$bottom_y - 0.3}] $vbn_x [expr {$bottom_y + 0.3}]

    # TAIL: tail drain across to the pair's S strap
    set x [expr {$nfet_x + $drain_x}]
    via_stack m2 m3 $x $pair_y
    via_stack m2 m3 [expr {$column_x + $source_x}] $pair_y
    paint m3 $x [expr {$pair_y - 0.3}] [expr {$column_x + $source_x}] [expr {$pair_y + 0.3}]

    # MIRROR: DA strap down to the diode load's drain, across both load gates
    lassign [dict get $row bands DA] y1 y2
    set x [expr {$mirror_x + $load_drain_x}]
    via_stack m2 m3 $x [expr {$pair_y + ($y1 + $y2) / 2.0}]
    riser m2 m3 $x [expr {$load_y + $load_drain_y}] [expr {$pair_y + ($y1 + $y2) / 2.0}]
    set y [expr {$load_y + $load_gate_y}]
    via_stack m1 m3 [expr {$mirror_x + $load_gate_x}] $y
    via_stack m1 m3 [expr {$out_x + $load_gate_x}] $y
    paint m3 [expr {$mirror_x + $load_gate_x}] [expr {$y - 0.3}] [expr {$out_x + $load_gate_x}] [expr {$y + 0.3}]

    # VBP: output load's drain and the DB strap up to the top plate
    lassign [dict get $row bands DB] y1 y2
    set x [expr {$column_x + $vbp_x}]
    via_stack m2 m4 $x [expr {$pair_y + ($y1 + $y2) / 2.0}]
    riser m2 m4 $x [expr {$load_y + $load_drain_y}] [expr {$cap_y + $my1 + 1.0}]
    paint m4 [expr {$x - 1.0}] [expr {$cap_y + $my2 - 1.0}] [expr {$x + 1.0}] $top

    # RO: GA bar up into the bottom plate, and the plate's strip up to the port
    lassign [dict get $row gates GA] x1 y1 x2 y2
    riser m1 m3 [expr {$column_x + $ro_tap}] [expr {$pair_y + ($y1 + $y2) / 2.0}] [expr {$cap_y + $cy1 + 1.0}]
    paint m4 [expr {$column_x + $bx1}] [expr {$cap_y + $by2 - 1.0}] [expr {$ro_x + 1.0}] $top

    # REFERENCE: divider midpoint down and across to the GB bar
    lassign [lindex [dict get $chain links] [expr {$divider / 2 - 1}]] x1 y1 x2 y2
    set x [expr {$chain_x + ($x1 + $x2) / 2.0}]
    lassign [dict get $row gates GB] gx1 gy1 gx2 gy2
    set y [expr {$pair_y + ($gy1 + $gy2) / 2.0}]
    via_stack m1 m4 $x [expr {($y1 + $y2) / 2.0}]
    paint m4 [expr {$x - 0.3}] $y [expr {$x + 0.3}] [expr {($y1 + $y2) / 2.0}]
    via_stack m3 m4 $x $y
    via_stack m1 m3 [expr {$column_x + $reference_x}] $y
    paint m3 [expr {$column_x + $reference_x}] [expr {$y - 0.3}] $x [expr {$y + 0.3}]

    # VDD: divider's first terminal down to a bar along the load rings
    lassign [dict get $chain terminals P] x1 y1 x2 y2
    set vdd_x [expr {$chain_x + ($x1 + $x2) / 2.0}]
    set y [expr {$load_y + $lry1}]
    via_stack m2 m4 $vdd_x [expr {($y1 + $y2) / 2.0}]
    paint m4 [expr {$vdd_x - 0.3}] $y [expr {$vdd_x + 0.3}] $top
    via_stack m3 m4 $vdd_x $y
    foreach x [list $mirror_x $out_x] {
        via_stack m1 m3 [expr {$x + ($lrx1 + $lrx2) / 2.0}] $y
        gm_tie $x $load_y [dict get $pfet straps A] [expr {$x + $lrx1}]
    }
    paint m3 [expr {$mirror_x + ($lrx1 + $lrx2) / 2.0}] [expr {$y - 0.3}] $vdd_x [expr {$y + 0.3}]

    # VSS: divider's last terminal down to a bar along the resistor rings, nfet rings bridged on metal 1
    lassign [dict get $chain terminals N] x1 y1 x2 y2
    set vss_x [expr {$chain_x + ($x1 + $x2) / 2.0}]
    set y $fry1
    via_stack m2 m4 $vss_x [expr {($y1 + $y2) / 2.0}]
    paint m4 [expr {$vss_x - 0.3}] $y [expr {$vss_x + 0.3}] $top
    via_stack m1 m4 $vss_x $y
    via_stack m1 m3 $filter_x $y
    paint m3 $filter_x [expr {$y - 0.3}] $vss_x [expr {$y + 0.3}]
    foreach y0 [list $diode_y $tail_y] {
        gm_tie $nfet_x $y0 [dict get $nfet straps A] [expr {$nfet_x + $nrx1}]
        set y [expr {$y0 + $nry1 + 1.0}]
        paint m1 $frx2 [expr {$y - 0.15}] [expr {$nfet_x + $nrx1}] [expr {$y + 0.15}]
    }
    set y [expr {max($tail_y + $nry1, $pair_y + $pry1) + 1.0}]
    paint m1 [expr {$nfet_x + $nrx2}] [expr {$y - 0.15}] [expr {$column_x + $prx1}] [expr {$y + 0.15}]

    # PORTS: metal 4 on the top edge, left to right in port order
    set index 0
    foreach net $ports x [list $filter_x $vbn_x [expr {$column_x + $vbp_x}] $ro_x $vdd_x $vss_x] {
        incr index
        paint m4 [expr {$x - 1.0}] [expr {$top - 2.0}] [expr {$x + 1.0}] $top
        label $net m4 [expr {$x - 1.0}] [expr {$top - 2.0}] [expr {$x + 1.0}] $top $index
        dict set points $net [list $x $top]
    }

    dict set opts ports $points
    dict set opts params $params
    dict set opts devices [gm_bias_devices $params]
    return $opts
}

proc pip::gm_bias_cell {args} {
    return [write_cell [gm_bias {*}$args] [gm_bias_ports]]
}

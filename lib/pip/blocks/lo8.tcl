# LO generator: the cells of cells/lo8.spice in one row over a channel.

proc pip::lo8_ports {} {
    return {CKP CKN RSTB LO0 LO1 LO2 LO3 LO4 LO5 LO6 LO7 VDD VSS}
}

# Channel under the row, in um, as pip::channel_row takes it
proc pip::lo8_channel {} {
    return {gap 1.3 track_w 0.6 track_s 0.4 track_end 0.5 margin 1.0 supply_w 3.0}
}

# Instances of the row, left to right: instance, cell, nets in the cell's port order. The
# ring is folded about stage 2 (stages 2, 1, 3, 0, 4, 7, 5, 6), so that every stage sits at
# most two stages from the next and stages 0, 1, 3 and 5 lie around the token gate that
# reads them: lo8_token (TOK) beside stage 0, which it drives, then its NOR2 and inverter
# (PRE). Stages 0, 1, 3 and 5 are the larger latch, as in cells/lo8.spice.
proc pip::lo8_instances {} {
    set rows {
        XCP1 inv_0p9 {CKP cp1}  XCP2 inv_3 {cp1 cp2}  XCP3 inv_10 {cp2 cp3}  XCP4 inv_39 {cp3 ck}
        XCN1 inv_0p9 {CKN cn1}  XCN2 inv_3 {cn1 cn2}  XCN3 inv_10 {cn2 cn3}  XCN4 inv_39 {cn3 ckb}
        XRI inv_1p5 {RSTB rst}
        XS1 latch_reset {VDD s1 ck ckb rst}   XS2 latch_reset {s1 s2 ckb ck rst}
        XS3 latch_reset {s2 s3 ck ckb rst}    XS4 latch_reset {s3 run ckb ck rst}
        XRN inv_3 {run runb}
    }
    foreach k {2 1 3 0 TOK PRE 4 7 5 6} {
        if {$k eq "PRE"} {
            lappend rows XT1 nor2 {q3 q1 tb} XT2 inv_3 {tb te}
            continue
        }
        if {$k eq "TOK"} {
            lappend rows XT3 token {q5 q3 q1 runb te d0}
            continue
        }
        set clocks [expr {$k % 2 ? {ckb ck} : {ck ckb}}]
        set input [expr {$k == 0 ? "d0" : "q[expr {$k - 1}]"}]
        set latch [expr {$k in {0 1 3 5} ? "latch_x3" : "latch_x2"}]
        lappend rows XL$k $latch [list $input q$k {*}$clocks]
        lappend rows XP$k phase [list q$k [lindex $clocks 1] off[expr {($k + 7) % 8}] off$k LO$k]
    }
    return $rows
}

proc pip::lo8 {args} {
    set opts [getargs pip::lo8 {name lo8} $args]
    dict with opts {}
    kit

    # CELLS
    set info(latch_x2) [lo8_latch -size 2]
    set info(latch_x3) [lo8_latch -size 3]
    set info(latch_reset) [lo8_latch -reset 1 -name lo8_latch_reset]
    set info(nor2) [lo8_nor2]
    set info(token) [lo8_token]
    set info(phase) [lo8_phase -name lo8_phase]
    dict for {cell size} [lo8_inv_sizes] {
        lassign $size wn wp fingers
        set info([string range $cell 4 end]) [lo8_inv -wn $wn -wp $wp -fingers $fingers -name $cell]
    }
    set order [dict create latch_x2 {D Q CK CKB} latch_x3 {D Q CK CKB} \
                   latch_reset {D Q CK CKB RST} nor2 {A B Y} token {A B C D E Y} \
                   phase {Q C PREVOFF OFF LO}]

    # ROW
    new_cell $name
    set items {}
    foreach {instance kind nets} [lo8_instances] {
        set ports [expr {[dict exists $order $kind] ? [dict get $order $kind] : {A Y}}]
        set map [dict create VDD VDD VSS VSS]
        foreach port $ports net $nets {dict set map $port $net}
        lappend items [list lo8_$kind $instance $info($kind) $map]
    }
    channel_row $items [lo8_channel] {VSS VDD} [lo8_ports] {ck ckb}
    return $opts
}

proc pip::lo8_cell {args} {
    set info [lo8 {*}$args]
    write_views [dict get $info name]
    return $info
}

# LO generator: the cells of cells/lo8.spice in one row over a channel.

proc pip::lo8_ports {} {
    return {CKP CKN RSTB LO0 LO1 LO2 LO3 LO4 LO5 LO6 LO7 VDD VSS}
}

# Instances of the row, left to right: instance, cell, nets in the cell's port order. The
# ring is folded (stages 0, 7, 1, 6, 2, 5, 3, 4), so that every stage sits at most two stages
# from the next, and the NOR that feeds stage 0 sits among the stages it reads.
proc pip::lo8_instances {} {
    set rows {
        XCN1 inv_0p9 {CKN cn1}        XCN2 inv_2p5 {cn1 cn2}        XCN3 inv_8 {cn2 ck}
        XCP1 inv_0p9 {CKP cp1}        XCP2 inv_2p5 {cp1 cp2}        XCP3 inv_8 {cp2 ckb}
        XRI inv_1p5 {RSTB rst}
        XS1 latch_reset {VDD s1 ck ckb rst}   XS2 latch_reset {s1 s2 ckb ck rst}
        XS3 latch_reset {s2 s3 ck ckb rst}    XS4 latch_reset {s3 run ckb ck rst}
        XRN inv_1p1 {run runb}
    }
    foreach k {0 7 1 6 NOR 2 5 3 4} {
        if {$k eq "NOR"} {
            lappend rows XD0 nor4 {q1 q3 q5 runb d0}
            continue
        }
        set clocks [expr {$k % 2 ? {ckb ck} : {ck ckb}}]
        set input [expr {$k == 0 ? "d0" : "q[expr {$k - 1}]"}]
        lappend rows XL$k latch [list $input q$k {*}$clocks]
        lappend rows XP$k phase [list q$k [lindex $clocks 1] off[expr {($k + 7) % 8}] off$k LO$k]
    }
    return $rows
}

proc pip::lo8 {args} {
    set opts [getargs pip::lo8 {name lo8} $args]
    dict with opts {}
    kit

    # CELLS
    set info(latch) [lo8_latch -name lo8_latch]
    set info(latch_reset) [lo8_latch -reset 1 -name lo8_latch_reset]
    set info(nor4) [lo8_nor4 -name lo8_nor4]
    set info(phase) [lo8_phase -name lo8_phase]
    dict for {cell size} [lo8_inv_sizes] {
        lassign $size wn wp fingers
        set info([string range $cell 4 end]) [lo8_inv -wn $wn -wp $wp -fingers $fingers -name $cell]
    }
    set order [dict create latch {D Q CK CKB} latch_reset {D Q CK CKB RST} nor4 {A B C D Y} \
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
    channel_row $items {VSS VDD} [lo8_ports]
    return $opts
}

proc pip::lo8_cell {args} {
    set info [lo8 {*}$args]
    write_views [dict get $info name]
    return $info
}

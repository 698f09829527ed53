source [file join [file dirname [info script]] common.tcl]
pip::use_kit sky130

test extent-1 {the bounding box does not depend on the order of rectangles} {
    set a {0 0 1 1}
    set b {-2 0.5 0.5 3}
    list [pip::extent [dict create m1 [list $a $b]]] [pip::extent [dict create m1 [list $b $a]]]
} {{-2 0 1 3} {-2 0 1 3}}

test extent-2 {the checkpaint layer is left out} {
    pip::extent [dict create checkpaint {{-9 -9 9 9}} m1 {{0 0 1 1}}]
} {0 0 1 1}

test grid-1 {lengths round to the kit grid} {
    list [pip::grid 0.1234] [pip::grid -0.0026] [pip::grid 1.0]
} {0.125 -0.005 1.000}

test kit-magic-1 {inside Magic the kit follows the loaded technology} -body {
    lassign [run_magic {puts "KIT [pip::kit]"}] code output
    regexp -inline {KIT \S+} $output
} -result {{KIT sky130}}

# Magic's full rule set on fets strapped at the grid's width and at two other widths; at
# 5.5 um the via1 cut arrays once ended 0.055 um inside metal 1 and 2, and at 7 um the two
# straps are wide metal.
test strap-1 {switch arrays of 3, 5.5 and 7 um fingers and a 5.5 um pfet are clean in Magic's DRC} -setup {
    set out [makeDirectory strap1_out]
} -body {
    set result {}
    foreach {cell draw} {
        sw_3 {pip::switch_array -units 4 -w 3 -l 0.15 -dummies 2 -name sw_3}
        sw_5p5 {pip::switch_array -units 4 -w 5.5 -l 0.15 -dummies 2 -name sw_5p5}
        sw_7 {pip::switch_array -units 4 -w 7 -l 0.15 -dummies 2 -name sw_7}
        pfet_5p5 {pip::kit; pip::gm_pfet pfet_5p5 5.5 0.55 4}
    } {
        lassign [run_magic "set pip::out [list $out]
            $draw
            magic::load $cell
            magic::drc style drc(full)
            magic::select top cell
            magic::drc check
            magic::drc catchup
            set count 0
            foreach {why boxes} \[magic::drc listall why\] {incr count \[llength \$boxes\]}
            puts \"DRC $cell \$count\""] code output
        lappend result {*}[regexp -inline {DRC \S+ \d+} $output]
    }
    set result
} -cleanup {
    removeDirectory strap1_out
} -result {{DRC sw_3 0} {DRC sw_5p5 0} {DRC sw_7 0} {DRC pfet_5p5 0}}

# The array cell runs these ports up on metal 4, so each must reach the top edge.
test bias-1 {the bias cell's ports are 2 um metal 4 squares on its top edge, in port order, 3 um apart} -setup {
    set out [makeDirectory bias1_out]
} -body {
    run_magic "set pip::out [list $out]\npip::gm_bias_cell"
    set channel [open [file join $out sky130 mag gm_bias.mag]]
    set lines [split [read $channel] \n]
    close $channel
    set top -1e9
    set layer ""
    foreach line $lines {
        if {[regexp {^<< (\S+) >>$} $line -> layer]} continue
        if {$layer ne "checkpaint" && [regexp {^rect \S+ \S+ \S+ (-?\d+)$} $line -> y2]} {
            set top [expr {max($top, $y2)}]
        }
    }
    set result {}
    set right -1e9
    foreach line $lines {
        if {![regexp {^rlabel (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)$} $line -> layer x1 y1 x2 y2 net]} continue
        lappend result $net $layer [expr {$y2 == $top}] [expr {($x2 - $x1) * 0.005 >= 2.0 && ($y2 - $y1) * 0.005 >= 2.0}] \
            [expr {($x1 - $right) * 0.005 >= 3.0}]
        set right $x2
    }
    set result
} -cleanup {
    removeDirectory bias1_out
} -result {IBIAS metal4 1 1 1 VBN metal4 1 1 1 VBP metal4 1 1 1 RO metal4 1 1 1 VDD metal4 1 1 1 VSS metal4 1 1 1}

test ports-1 {every port of the lo8 latches, the larger ring latch among them, and the gates is a metal 4 label on the cell's bottom edge} -setup {
    set out [makeDirectory ports1_out]
} -body {
    lassign [run_magic "set pip::out [list $out]
        foreach {cell call} {lo8_latch pip::lo8_latch_cell lo8_latch_x3 {pip::lo8_latch_cell -size 3}
                             lo8_latch_reset pip::lo8_latch_reset_cell lo8_nor4 pip::lo8_nor4_cell
                             lo8_phase pip::lo8_phase_cell} {
            {*}\$call
            puts \"BOTTOM \$cell \[lindex \[pip::bbox \$cell\] 1\]\"
        }"] code output
    set result {}
    foreach {-> cell bottom} [regexp -all -inline {BOTTOM (\S+) (\S+)} $output] {
        set channel [open [file join $out sky130 mag $cell.mag]]
        set lines [split [read $channel] \n]
        close $channel
        set ports {}
        foreach line $lines {
            if {[regexp {^rlabel (\S+) -?\d+ (-?\d+) -?\d+ -?\d+ \d+ (\S+)$} $line -> layer y1 net]} {
                lappend ports $net [list $layer [expr {abs($y1 * 0.005 - $bottom) < 1e-6}]]
            }
        }
        lappend result $cell [lsort -stride 2 -index 0 $ports]
    }
    set result
} -cleanup {
    removeDirectory ports1_out
} -result {lo8_latch {CK {metal4 1} CKB {metal4 1} D {metal4 1} Q {metal4 1} VDD {metal4 1} VSS {metal4 1}} lo8_latch_x3 {CK {metal4 1} CKB {metal4 1} D {metal4 1} Q {metal4 1} VDD {metal4 1} VSS {metal4 1}} lo8_latch_reset {CK {metal4 1} CKB {metal4 1} D {metal4 1} Q {metal4 1} RST {metal4 1} VDD {metal4 1} VSS {metal4 1}} lo8_nor4 {A {metal4 1} B {metal4 1} C {metal4 1} D {metal4 1} VDD {metal4 1} VSS {metal4 1} Y {metal4 1}} lo8_phase {C {metal4 1} LO {metal4 1} OFF {metal4 1} PREVOFF {metal4 1} Q {metal4 1} VDD {metal4 1} VSS {metal4 1}}}

cleanupTests

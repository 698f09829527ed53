# Builds every cell of the kit that Magic has loaded: run as
#   magic -dnull -noconsole -rcfile <kit magicrc> build.tcl

set root [file dirname [file normalize [info script]]]
lappend auto_path [file join $root lib]
package require pip
set pip::out [file join $root build]

proc build_all {} {
    set kit [pip::kit]

    # PRIMITIVE GRID, switch and pair devices per kit
    set switch [dict get {sky130 {3 0.15} ihp {2 0.13}} $kit]
    set pair [dict get {sky130 {2.5 0.5} ihp {2 0.5}} $kit]
    lassign $switch w l
    foreach units {1 4 12} {
        pip::switch_array_cell -units $units -w $w -l $l -dummies 2 -name pip_switch_array_u$units
    }
    foreach type {p n} {
        pip::guard_ring_cell -type $type
    }
    foreach ohms {50 1000} {
        pip::res_array_cell -ohms $ohms -name pip_res_array_r$ohms
    }
    lassign $pair w l
    foreach pattern {ABBA ABAB} {
        foreach units {2 4} {
            pip::cc_pair_cell -pattern $pattern -units $units -w $w -l $l -dummies 2 \
                -name pip_cc_pair_[string tolower $pattern]_u$units
        }
    }
    foreach outputs {1 4} {
        pip::mirror_cell -ratio 1:$outputs -w $w -l $l -dummies 2 -name pip_mirror_1to$outputs
    }

    # MIXER CORE
    foreach size $pip::sizes {
        pip::mixcore_cell -size $size
    }

    # The Gm cells and lo8 are drawn on SKY130 only so far.
    if {$kit ne "sky130"} return

    # GM UNIT, REPLICA AND BIAS
    pip::gm_unit_cell
    pip::gm_replica_cell
    pip::gm_bias_cell

    # GM UNITS OF ONE WEIGHT SET
    pip::gm_array_cell -a 5 -b 7 -size 1

    # LO GENERATOR LATCHES
    pip::lo8_latch_cell
    pip::lo8_latch_cell -size 2
    pip::lo8_latch_cell -size 3
    pip::lo8_latch_reset_cell

    # LO GENERATOR GATES
    foreach name [dict keys [pip::lo8_inv_sizes]] {
        pip::lo8_inv_cell $name
    }
    pip::lo8_nor4_cell
    pip::lo8_nor2_cell
    pip::lo8_token_cell
    pip::lo8_phase_cell

    # LO GENERATOR
    pip::lo8_cell
}

if {[catch build_all message]} {
    puts stderr "build.tcl: $message"
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt

source [file join [file dirname [info script]] common.tcl]
pip::use_kit sky130

proc pair_check {args} {
    pip::cc_pair_check [pip::getargs p {pattern ABBA units 2 w 2.5 l 0.5 dummies 2 name ""} $args]
}

proc mirror_check {args} {
    pip::mirror_check [pip::getargs p {ratio 1:1 w 2.5 l 0.5 dummies 2 name ""} $args]
}

proc nets_of {devices} {
    lmap device $devices {concat [lindex $device 0] [lindex $device 1]}
}

# CC_PAIR

test pair-1 {width just under what the three straps need} -body {
    pair_check -w 1.555
} -returnCodes error -result {pip::cc_pair: -w 1.555 is below the width that the DA, S and DB straps need, 1.56}

test pair-2 {width at what the three straps need passes} {
    pair_check -w 1.56
} {}

test pair-3 {length just under the kit minimum} -body {
    pair_check -l 0.145
} -returnCodes error -result {pip::cc_pair: -l 0.145 is below the kit's minimum length 0.15}

test pair-4 {length at the kit minimum passes} {
    pair_check -l 0.15
} {}

test pair-5 {an unknown pattern} -body {
    pair_check -pattern AABB
} -returnCodes error -result {pip::cc_pair: -pattern must be ABBA or ABAB, got 'AABB'}

test pair-6 {an odd unit count cannot repeat the pattern} -body {
    pair_check -units 3
} -returnCodes error -result {pip::cc_pair: -units must be even, since ABBA holds two units of each device, got '3'}

test pair-7 {ABBA with 2 units: A, B, B, A, then the dummies on S} {
    nets_of [pip::cc_pair_devices ABBA 2 2.5 0.5 2]
} {{XA1 DA GA S VSS} {XB1 DB GB S VSS} {XB2 DB GB S VSS} {XA2 DA GA S VSS} {XDL S VSS S VSS} {XDR S VSS S VSS}}

test pair-8 {ABAB with 4 units alternates, two fingers a unit} {
    set devices [pip::cc_pair_devices ABAB 4 2.5 0.5 0]
    list [lmap device $devices {lindex $device 0}] [lsort -unique [lmap device $devices {dict get [lindex $device 3] m}]]
} {{XA1 XB1 XA2 XB2 XA3 XB3 XA4 XB4} 2}

test pair-9 {ABBA with 4 units repeats the pattern} {
    pip::cc_pair_order ABBA 4
} {A B B A A B B A}

test pair-10 {strips and gates of ABBA with 2 units and one dummy a side} {
    set order [pip::cc_pair_order ABBA 2]
    list [lmap s {0 1 2 3 4 5 6 7 8 9 10} {pip::unit_strip_net $s $order {A DA B DB} S 1}] \
         [lmap f {0 1 2 3 4 5 6 7 8 9} {pip::unit_finger_gate $f $order {A GA B GB} 1}]
} {{S S DA S DB S DB S DA S S} {{} GA GA GB GB GB GB GA GA {}}}

# MIRROR

test mirror-1 {width just under what the two straps need} -body {
    mirror_check -w 1.035
} -returnCodes error -result {pip::mirror: -w 1.035 is below the width that the VSS and OUT straps need, 1.04}

test mirror-2 {width at what the two straps need passes} {
    mirror_check -w 1.04
} {}

test mirror-3 {width just under the kit minimum} -body {
    mirror_check -w 0.415
} -returnCodes error -result {pip::mirror: -w 0.415 is below the kit's minimum width 0.42}

test mirror-4 {length just under the kit minimum} -body {
    mirror_check -l 0.145
} -returnCodes error -result {pip::mirror: -l 0.145 is below the kit's minimum length 0.15}

test mirror-5 {garbled ratios} {
    lmap ratio {4 1:0 2:3 1: 1:1.5 1:x 1:4:2} {
        catch {mirror_check -ratio $ratio} message
        set message
    }
} [lmap ratio {4 1:0 2:3 1: 1:1.5 1:x 1:4:2} {
    format {pip::mirror: -ratio must be 1:N with N a whole number of at least 1, got '%s'} $ratio
}]

test mirror-6 {the input sits in the middle of the outputs where it can} {
    lmap outputs {1 2 3 4} {pip::mirror_order $outputs}
} {{I O} {O I O} {O I O O} {O O I O O}}

test mirror-7 {1:4: the diode in the middle, four outputs, dummies wholly on VSS} {
    nets_of [pip::mirror_devices 4 2.5 0.5 2]
} {{XO1 OUT IN VSS VSS} {XO2 OUT IN VSS VSS} {XI IN IN VSS VSS} {XO3 OUT IN VSS VSS} {XO4 OUT IN VSS VSS} {XDL VSS VSS VSS VSS} {XDR VSS VSS VSS VSS}}

# STRAP BANDS

# The gap below each band but the last, top to bottom.
proc band_gaps {bands} {
    set gaps {}
    set below ""
    dict for {net span} $bands {
        lassign $span y1 y2
        if {$below ne ""} {
            lappend gaps [format %.3f [expr {$below - $y2}]]
        }
        set below $y1
    }
    return $gaps
}

# Hand calculation on SG13G2 (inset 0.11, strap_gap 0.22, m2_wide 0.3, m2_wide_s 0.24, grid
# 0.005): at w 2 three bands with 0.22 um gaps would be (1.78 - 0.44) / 3 = 0.447 um, wider than
# 0.3 um, so the gaps grow to 0.24 um and the bands are (1.78 - 0.48) / 3 = 0.433 um, 0.43 um on
# the grid, centred: 0.455 to 0.885, -0.215 to 0.215 and -0.885 to -0.455.
test bands-1 {SG13G2: three wide bands at w 2 keep 0.24 um between them} -body {
    pip::use_kit ihp
    set bands [pip::strap_bands {DA S DB} 2]
    list $bands [band_gaps $bands]
} -cleanup {
    pip::use_kit sky130
} -result {{DA {0.455 0.885} S {-0.215 0.215} DB {-0.885 -0.455}} {0.240 0.240}}

test bands-2 {SG13G2: at the strap minimum, w 1.56, the bands are 0.3 um and keep 0.22 um} -body {
    pip::use_kit ihp
    band_gaps [pip::strap_bands {DA S DB} 1.56]
} -cleanup {
    pip::use_kit sky130
} -result {0.220 0.220}

# At w 1.6 the 0.22 um gaps leave 0.313 um bands, and 0.24 um gaps 0.3 um ones, which are not
# wide: the bands are held at 0.3 um and the gaps take the rest.
test bands-3 {SG13G2: where the wide gap would leave bands of 0.3 um, they are 0.3 um high} -body {
    pip::use_kit ihp
    set bands [pip::strap_bands {DA S DB} 1.6]
    list $bands [band_gaps $bands]
} -cleanup {
    pip::use_kit sky130
} -result {{DA {0.390 0.690} S {-0.150 0.150} DB {-0.690 -0.390}} {0.240 0.240}}

test bands-4 {SG13G2: the two mirror bands at w 2 keep 0.24 um} -body {
    pip::use_kit ihp
    band_gaps [pip::strap_bands {VSS OUT} 2]
} -cleanup {
    pip::use_kit sky130
} -result {0.240}

test bands-5 {SKY130: bands under 3 um keep the 0.2 um strap gap} {
    set bands [pip::strap_bands {DA S DB} 2.5]
    list $bands [band_gaps $bands]
} {{DA {0.515 1.150} S {-0.315 0.315} DB {-1.150 -0.515}} {0.200 0.200}}

test bands-6 {SKY130: bands wider than 3 um keep 0.28 um (met2.3b)} {
    band_gaps [pip::strap_bands {DA S DB} 11]
} {0.280 0.280}

# DRAWN IN MAGIC

test drawn-1 {both primitives write their views and the netlist that drew them} -setup {
    set out [makeDirectory pairs1_out]
} -body {
    lassign [run_magic "set pip::out [list $out]
pip::cc_pair_cell -pattern ABAB -units 2 -name pair
pip::mirror_cell -ratio 1:2 -dummies 0 -name mirror"] code output
    set result {}
    foreach name {pair mirror} {
        set channel [open [file join $out sky130 spice $name.spice]]
        set lines [split [read $channel] \n]
        close $channel
        lappend result [file exists [file join $out sky130 gds $name.gds]] \
            [file exists [file join $out sky130 lef $name.lef]] [lindex $lines 1] [llength [lsearch -all $lines X*]]
    }
    set result
} -cleanup {
    removeDirectory pairs1_out
} -result {1 1 {.subckt pair DA DB GA GB S VSS} 6 1 1 {.subckt mirror IN OUT VSS} 3}

test drawn-2 {a bad ratio inside Magic writes nothing} -setup {
    set out [makeDirectory pairs2_out]
} -body {
    lassign [run_magic "set pip::out [list $out]\nif {\[catch {pip::mirror_cell -ratio 1:0} m\]} {puts \"CAUGHT \$m\"}"] code output
    list [regexp -inline {CAUGHT [^\n]*} $output] [glob -nocomplain -directory $out *]
} -cleanup {
    removeDirectory pairs2_out
} -result {{{CAUGHT pip::mirror: -ratio must be 1:N with N a whole number of at least 1, got '1:0'}} {}}

cleanupTests

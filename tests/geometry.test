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

cleanupTests

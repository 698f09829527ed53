source [file join [file dirname [info script]] common.tcl]
pip::use_kit sky130

test netlist-1 {a subcircuit with one device} {
    pip::spice_text cell {A B} {{XR1 {A B} res {l 2 w 1}}}
} {* cell, written by pip from the parameters that drew its layout
.subckt cell A B
XR1 A B res l=2 w=1
.ends cell
}

test netlist-2 {strip nets alternate from A and the dummies take their neighbour's net} {
    list [lmap s {0 1 2 3 4 5} {pip::strip_net $s 1 2}] [lmap s {0 1 2 3 4 5 6 7 8} {pip::strip_net $s 4 2}]
} {{A A A B B B} {A A A B A B A A A}}

test netlist-3 {switch devices: the right dummies sit on B for an odd unit count} {
    pip::switch_array_devices 1 3 0.15 2
} {{XM {B G A VSS} sky130_fd_pr__nfet_01v8 {w 3 l 0.15 m 1}} {XDL {A VSS A VSS} sky130_fd_pr__nfet_01v8 {w 3 l 0.15 m 2}} {XDR {B VSS B VSS} sky130_fd_pr__nfet_01v8 {w 3 l 0.15 m 2}}}

test netlist-4 {switch devices: the right dummies sit on A for an even unit count} {
    lindex [pip::switch_array_devices 4 3 0.15 2] 2 1
} {A VSS A VSS}

test netlist-5 {no dummies, one device} {
    llength [pip::switch_array_devices 4 3 0.15 0]
} 1

test netlist-6 {writing into a folder that cannot be made fails} -setup {
    set blocker [makeFile {} blocker]
} -body {
    pip::spice_write [file join $blocker sub x.spice] x {A} {}
} -cleanup {
    removeFile blocker
} -returnCodes error -match glob -result {can't create directory*}

test netlist-7 {a drawn switch array writes the netlist that the layout was drawn from} -setup {
    set out [makeDirectory netlist7_out]
} -body {
    lassign [run_magic "set pip::out [list $out]\npip::switch_array_cell -units 4 -dummies 2 -name sw4"] code output
    set channel [open [file join $out sky130 spice sw4.spice]]
    set text [read $channel]
    close $channel
    list [file exists [file join $out sky130 gds sw4.gds]] [file exists [file join $out sky130 lef sw4.lef]] \
        [lrange [split $text \n] 1 4]
} -cleanup {
    removeDirectory netlist7_out
} -result {1 1 {{.subckt sw4 A B G VSS} {XM B G A VSS sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 m=4} {XDL A VSS A VSS sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 m=2} {XDR A VSS A VSS sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 m=2}}}

test netlist-8 {a bad argument inside Magic writes nothing} -setup {
    set out [makeDirectory netlist8_out]
} -body {
    lassign [run_magic "set pip::out [list $out]\nif {\[catch {pip::switch_array_cell -units 2 -w 0.3} m\]} {puts \"CAUGHT \$m\"}"] code output
    list [regexp -inline {CAUGHT [^\n]*} $output] [glob -nocomplain -directory $out *]
} -cleanup {
    removeDirectory netlist8_out
} -result {{{CAUGHT pip::switch_array: -w 0.3 is below the kit's minimum width 0.42}} {}}

test netlist-9 {the hand-written mixer-core schematics list the ports in the labelled order} -body {
    lmap size $pip::sizes {
        set channel [open [file join $::root cells mixcore_s$size.spice]]
        set header [lsearch -inline -regexp [split [read $channel] \n] {^\.subckt}]
        close $channel
        expr {[lrange $header 2 end] eq [pip::mixcore_ports]}
    }
} -result {1 1}

test netlist-10 {the bias schematic lists its ports in the labelled order} -body {
    set channel [open [file join $::root cells gm_bias.spice]]
    set header [lsearch -inline -regexp [split [read $channel] \n] {^\.subckt gm_bias }]
    close $channel
    expr {[lrange $header 2 end] eq [pip::gm_bias_ports]}
} -result 1

cleanupTests

source [file join [file dirname [info script]] common.tcl]

test kit-1 {SKY130 technology names map to the sky130 adapter} {
    list [pip::kit_of_tech sky130A] [pip::kit_of_tech sky130B]
} {sky130 sky130}

test kit-2 {an unknown technology is an error} -body {
    pip::kit_of_tech nokit
} -returnCodes error -result {pip: unknown kit 'nokit' (known: sky130A, sg13g2)}

test kit-3 {an unknown kit name is an error and leaves no kit chosen} -body {
    set pip::kit ""
    list [catch {pip::use_kit nokit} message] $message $pip::kit
} -result {1 {pip: unknown kit 'nokit' (known: sky130, ihp)} {}}

test kit-4 {the SG13G2 adapter stops with a clear message until it is built} -body {
    set pip::kit ""
    list [catch {pip::use_kit ihp} message] $message $pip::kit
} -result {1 {pip: the SG13G2 adapter is not built yet (kit ihp); only sky130 draws today} {}}

test kit-5 {without Magic and without a chosen kit, drawing stops} -body {
    set pip::kit ""
    pip::kit
} -returnCodes error -result {pip: no kit chosen and no Magic technology loaded}

test kit-6 {rules come from the chosen adapter} -body {
    pip::use_kit sky130
    list [pip::rule nfet_wmin] [pip::rule nfet_lmin] [pip::k::model nfet]
} -result {0.42 0.15 sky130_fd_pr__nfet_01v8}

test kit-7 {an unknown rule is an error} -body {
    pip::use_kit sky130
    pip::rule no_such_rule
} -returnCodes error -result {pip: kit sky130 has no rule 'no_such_rule'}

test kit-8 {an unknown tech inside Magic writes nothing} -setup {
    set out [makeDirectory kit8_out]
} -body {
    lassign [run_magic "set pip::out [list $out]\nif {\[catch {pip::use_kit nokit; pip::switch_array_cell -units 1} m\]} {puts \"CAUGHT \$m\"}"] code output
    list [regexp {CAUGHT pip: unknown kit 'nokit'} $output] [glob -nocomplain -directory $out *]
} -cleanup {
    removeDirectory kit8_out
} -result {1 {}}

cleanupTests

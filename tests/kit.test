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

test kit-4 {SG13G2 technology names map to the ihp adapter} {
    list [pip::kit_of_tech ihp-sg13g2] [pip::kit_of_tech sg13g2]
} {ihp ihp}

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

test kit-9 {the SG13G2 adapter gives its own devices and rules} -body {
    pip::use_kit ihp
    list [pip::rule nfet_wmin] [pip::rule nfet_lmin] [pip::k::model nfet] [pip::k::model res] [pip::k::model mim]
} -cleanup {
    pip::use_kit sky130
} -result {0.15 0.13 sg13_lv_nmos rsil cap_cmim}

test kit-10 {a width just under the SG13G2 minimum is refused} -body {
    pip::use_kit ihp
    pip::cc_pair -pattern ABBA -units 2 -w 0.145 -l 0.5 -dummies 2
} -cleanup {
    pip::use_kit sky130
} -returnCodes error -result {pip::cc_pair: -w 0.145 is below the kit's minimum width 0.15}

test kit-11 {a length just under the SG13G2 minimum is refused} -body {
    pip::use_kit ihp
    pip::switch_array -units 1 -w 2 -l 0.125 -dummies 2
} -cleanup {
    pip::use_kit sky130
} -returnCodes error -result {pip::switch_array: -l 0.125 is below the kit's minimum length 0.13}

test kit-12 {inside Magic the kit comes from the loaded technology} -body {
    lassign [run_magic {puts "KIT [pip::kit] [pip::k::model nfet]"} ihp] code output
    regexp -inline {KIT \S+ \S+} $output
} -result {{KIT ihp sg13_lv_nmos}}

test kit-13 {SG13G2 netlists give lengths in metres and rsil its width} -body {
    pip::use_kit ihp
    list [pip::spice_text t {A B} {{XM {A B 0 0} sg13_lv_nmos {w 2 l 0.13 m 4}}}] \
         [pip::res_array_devices series 1 5.97 res]
} -cleanup {
    pip::use_kit sky130
} -result {{* t, written by pip from the parameters that drew its layout
.subckt t A B
XM A B 0 0 sg13_lv_nmos w=2u l=0.13u m=4
.ends t
} {{XR1 {P N VSS} rsil {w 2.0 l 5.97}}}}

test kit-14 {changing the kit leaves none of the other kit's rules behind} -body {
    pip::use_kit ihp
    pip::use_kit sky130
    list [catch {pip::rule via5} message] $message [catch {pip::k::layer m6} message] $message
} -result {1 {pip: kit sky130 has no rule 'via5'} 1 {pip: sky130 has no layer 'm6'}}

cleanupTests

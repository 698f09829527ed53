source [file join [file dirname [info script]] common.tcl]

# Writes the cases' GDS and runs the check on them with the options; returns {exit code, lines}.
proc rings_run {options names {kit sky130}} {
    set paths {}
    foreach name $names {
        set case [file join $::root tests cases rings $name.txt]
        set path [file join [temporaryDirectory] $name.gds]
        if {[file exists $case]} {
            exec timeout 60 $::python [file join $::root tests gds_case.py] $case $path
        }
        lappend paths $path
    }
    set code [catch {exec timeout 60 $::python [file join $::root checks rings.py] --kit $kit {*}$options {*}$paths} output]
    foreach path $paths {
        file delete $path
    }
    list $code [lsearch -all -inline -not -exact [split $output \n] "child process exited abnormally"]
}

# Returns {exit code, first line, last line} of the check on the cases.
proc rings_case {args} {
    lassign [rings_run {} $args] code lines
    list $code [lindex $lines 0] [lindex $lines end]
}

# The same for the SG13G2 cases, with the kit ihp.
proc ihp_case {args} {
    lassign [rings_run {} $args ihp] code lines
    list $code [lindex $lines 0] [lindex $lines end]
}

test rings-1 {a closed p ring on VSS round an nfet passes, with the enclosure drawn in the case} {
    rings_case clean_p
} {0 {clean_p: ok, 1 transistors in closed rings on their supply, least enclosure 0.550 um} {rings: PASS, 0 of 1 cells failed}}

test rings-2 {a closed n ring on VDD round a pfet in its well passes} {
    lrange [rings_case clean_n] 0 1
} {0 {clean_n: ok, 1 transistors in closed rings on their supply, least enclosure 0.550 um}}

test rings-3 {a ring cut by one grid step fails} {
    lrange [rings_case gap_p] 0 1
} {1 {gap_p: FAIL, nfet at (0.975, 0.700) is not inside a closed p ring (the ring is open)}}

test rings-4 {an n ring round an nfet fails} {
    lrange [rings_case wrong_type] 0 1
} {1 {wrong_type: FAIL, nfet at (0.975, 0.700) sits in a closed n ring, not a p ring}}

test rings-5 {a ring on a net other than VSS fails} {
    lrange [rings_case untied] 0 1
} {1 {untied: FAIL, nfet at (0.975, 0.700) is in a p ring not tied to VSS (OUT)}}

test rings-6 {a transistor outside the ring fails} {
    lrange [rings_case outside] 0 1
} {1 {outside: FAIL, nfet at (4.475, 0.500) is outside every p ring}}

test rings-7 {a placed transistor cell without a gate fails rather than passing empty} {
    lrange [rings_case no_device] 0 1
} {1 {no_device: FAIL, no transistor found, though the layout places sky130_fd_pr__nfet_01v8_CASE}}

test rings-8 {the least enclosure is found whichever of two devices is closer} {
    list [lindex [rings_case two_left] 1] [lindex [rings_case two_right] 1]
} {{two_left: ok, 2 transistors in closed rings on their supply, least enclosure 0.400 um} {two_right: ok, 2 transistors in closed rings on their supply, least enclosure 0.400 um}}

test rings-13 {a device in two nested rings is measured to the inner one} {
    lindex [rings_case nested] 1
} {nested: ok, 1 transistors in closed rings on their supply, least enclosure 0.550 um}

test rings-9 {a missing layout fails} -body {
    lrange [rings_case missing] 0 1
} -match glob -result {1 {missing: FAIL, no layout at *missing.gds}}

test rings-10 {a garbled layout fails} -body {
    makeFile "this is not a stream file" garbled.gds
    lrange [rings_case garbled] 0 1
} -match glob -result {1 {garbled: FAIL, cannot read *garbled.gds: *}}

test rings-11 {one failing cell fails the verdict among passing ones} {
    list [lindex [rings_case clean_p gap_p] 0] [lindex [rings_case clean_p gap_p] 2]
} {1 {rings: FAIL, 1 of 2 cells failed}}

test rings-12 {an unknown kit stops the check} -body {
    catch {exec timeout 60 $::python [file join $::root checks rings.py] --kit nokit x.gds} output
    set output
} -match glob -result {rings: unknown kit 'nokit' (known: sky130, ihp)*}

test rings-14 {a ring tied only through a via3 on a MIM top plate reads the top plate's net, not the metal 3 under it} {
    lrange [rings_case mim_top] 0 1
} {1 {mim_top: FAIL, nfet at (0.975, 0.700) is in a p ring not tied to VSS (BB3)}}

test rings-15 {a via3 wholly off the top plate, abutting its edge, lands on metal 3} {
    lrange [rings_case mim_off] 0 1
} {0 {mim_off: ok, 1 transistors in closed rings on their supply, least enclosure 0.550 um}}

test rings-16 {a via3 one grid step across the top plate's edge joins metal 3, the plate and metal 4} {
    lindex [rings_run -v mim_straddle] 1 0
} {mim_straddle: p ring (-1.000, -1.000) to (3.000, 2.000) on BB3, VSS}

test rings-17 {a ring on a MIM bottom plate reads VSS alone, not the top plate's net} {
    rings_run --verbose mim_beside
} {0 {{mim_beside: p ring (-1.000, -1.000) to (3.000, 2.000) on VSS} {mim_beside: ok, 1 transistors in closed rings on their supply, least enclosure 0.550 um} {rings: PASS, 0 of 1 cells failed}}}

test rings-18 {the verbose run lists every closed ring of each cell before the cell's line} {
    lindex [rings_run -v {nested gap_p}] 1
} {{nested: p ring (-2.000, -2.000) to (4.000, 3.000) on VSS} {nested: p ring (-1.000, -1.000) to (3.000, 2.000) on VSS} {nested: ok, 1 transistors in closed rings on their supply, least enclosure 0.550 um} {gap_p: FAIL, nfet at (0.975, 0.700) is not inside a closed p ring (the ring is open)} {rings: FAIL, 1 of 2 cells failed}}

test rings-19 {a missing layout fails in a verbose run and lists no ring} -body {
    rings_run -v missing
} -match glob -result {1 {{missing: FAIL, no layout at *missing.gds} {rings: FAIL, 1 of 1 cells failed}}}

# SG13G2
test rings-20 {SG13G2: a closed p ring on VSS round an nfet passes, with the enclosure drawn in the case} {
    ihp_case ihp_clean_p
} {0 {ihp_clean_p: ok, 1 transistors in closed rings on their supply, least enclosure 0.740 um} {rings: PASS, 0 of 1 cells failed}}

test rings-21 {SG13G2: a closed n ring on VDD round a pfet in its NWell passes} {
    lrange [ihp_case ihp_clean_n] 0 1
} {0 {ihp_clean_n: ok, 1 transistors in closed rings on their supply, least enclosure 0.740 um}}

test rings-22 {SG13G2: a ring cut by one grid step fails} {
    lrange [ihp_case ihp_gap_p] 0 1
} {1 {ihp_gap_p: FAIL, nfet at (1.045, 0.750) is not inside a closed p ring (the ring is open)}}

test rings-23 {SG13G2: a ring on a net other than VSS fails} {
    lrange [ihp_case ihp_untied] 0 1
} {1 {ihp_untied: FAIL, nfet at (1.045, 0.750) is in a p ring not tied to VSS (OUT)}}

test rings-24 {SG13G2: an Activ ring in NWell without pSD is an n ring and fails round an nfet} {
    lrange [ihp_case ihp_wrong_type] 0 1
} {1 {ihp_wrong_type: FAIL, nfet at (1.045, 0.750) sits in a closed n ring, not a p ring}}

test rings-25 {SG13G2: a placed sg13_lv_nmos cell without a gate fails rather than passing empty} {
    lrange [ihp_case ihp_no_device] 0 1
} {1 {ihp_no_device: FAIL, no transistor found, though the layout places sg13_lv_nmos_CASE}}

test rings-26 {SG13G2: an rsil body of GatPoly over field in the ring is not a transistor} {
    lrange [ihp_case ihp_rsil] 0 1
} {0 {ihp_rsil: ok, 1 transistors in closed rings on their supply, least enclosure 0.840 um}}

test rings-27 {SG13G2: a source Activ that closes round another device is not listed as a ring} {
    rings_run -v ihp_source_loop ihp
} {1 {{ihp_source_loop: FAIL, nfet at (3.465, 0.700) is outside every p ring and 1 more} {rings: FAIL, 1 of 1 cells failed}}}

test rings-28 {SG13G2: the channel under a gate does not join a ring tied to a source to the drain's net} {
    lindex [rings_run -v ihp_source_tied ihp] 1 0
} {ihp_source_tied: p ring (-1.200, -1.000) to (3.000, 2.400) on VSS}

test rings-29 {SG13G2: a ring tied only through a Vmim on a MIM top plate reads the top plate's net, not the Metal5 under it} {
    rings_run -v ihp_mim_top ihp
} {1 {{ihp_mim_top: p ring (-1.200, -1.000) to (3.000, 2.400) on BB3} {ihp_mim_top: FAIL, nfet at (1.045, 0.750) is in a p ring not tied to VSS (BB3)} {rings: FAIL, 1 of 1 cells failed}}}

test rings-30 {SG13G2: a TopVia1 wholly on MIM also lands on the top plate} {
    lrange [ihp_case ihp_mim_topvia] 0 1
} {1 {ihp_mim_topvia: FAIL, nfet at (1.045, 0.750) is in a p ring not tied to VSS (BB3)}}

test rings-31 {SG13G2: a TopVia1 wholly off MIM, abutting its edge, lands on Metal5} {
    lrange [ihp_case ihp_mim_off] 0 1
} {0 {ihp_mim_off: ok, 1 transistors in closed rings on their supply, least enclosure 0.740 um}}

test rings-32 {SG13G2: a TopVia1 one grid step across the MIM edge joins Metal5, the plate and TopMetal1} {
    lindex [rings_run -v ihp_mim_straddle ihp] 1 0
} {ihp_mim_straddle: p ring (-1.200, -1.000) to (3.000, 2.400) on BB3, VSS}

test rings-33 {SG13G2: a Vmim wholly off MIM, abutting its edge, joins nothing} {
    lrange [ihp_case ihp_vmim_off] 0 1
} {1 {ihp_vmim_off: FAIL, nfet at (1.045, 0.750) is in a p ring not tied to VSS (no label)}}

test rings-34 {SG13G2: a ring on a Metal5 bottom plate reads VSS alone, not the top plate's net} {
    rings_run --verbose ihp_mim_beside ihp
} {0 {{ihp_mim_beside: p ring (-1.200, -1.000) to (3.000, 2.400) on VSS} {ihp_mim_beside: ok, 1 transistors in closed rings on their supply, least enclosure 0.740 um} {rings: PASS, 0 of 1 cells failed}}}

test rings-35 {SG13G2: Magic's sg13_lv_nmos with its guard ring passes once the ring is labelled VSS} {
    rings_run -v ihp_nmos_guard ihp
} {0 {{ihp_nmos_guard: p ring (-1.170, -2.240) to (1.170, 2.240) on VSS} {ihp_nmos_guard: ok, 2 transistors in closed rings on their supply, least enclosure 0.210 um} {rings: PASS, 0 of 1 cells failed}}}

test rings-36 {SG13G2: a missing layout fails} -body {
    lrange [ihp_case missing] 0 1
} -match glob -result {1 {missing: FAIL, no layout at *missing.gds}}

test rings-37 {SG13G2: a garbled layout fails} -body {
    makeFile "this is not a stream file" garbled.gds
    lrange [ihp_case garbled] 0 1
} -match glob -result {1 {garbled: FAIL, cannot read *garbled.gds: *}}

test rings-38 {a configuration that cannot be read stops the check} -body {
    set code [catch {exec timeout 60 $::python [file join $::root checks rings.py] --kit ihp --config [file join [temporaryDirectory] none.toml]} output]
    list $code $output
} -match glob -result {1 {rings: cannot read *none.toml: *}}

cleanupTests

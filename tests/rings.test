source [file join [file dirname [info script]] common.tcl]

# Writes the cases' GDS and runs the check on them with the options; returns {exit code, lines}.
proc rings_run {options names} {
    set paths {}
    foreach name $names {
        set case [file join $::root tests cases rings $name.txt]
        set path [file join [temporaryDirectory] $name.gds]
        if {[file exists $case]} {
            exec timeout 60 $::python [file join $::root tests gds_case.py] $case $path
        }
        lappend paths $path
    }
    set code [catch {exec timeout 60 $::python [file join $::root checks rings.py] --kit sky130 {*}$options {*}$paths} output]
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
} -match glob -result {rings: unknown kit 'nokit' (known: sky130)*}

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

cleanupTests

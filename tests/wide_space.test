source [file join [file dirname [info script]] common.tcl]

# Writes the cases' GDS and runs the wide-metal space check on them; returns {exit code, lines}.
proc wide_run {names {kit ihp}} {
    set paths {}
    foreach name $names {
        set case [file join $::root tests cases wide_space $name.txt]
        set path [file join [temporaryDirectory] $name.gds]
        if {[file exists $case]} {
            exec timeout 60 $::python [file join $::root tests gds_case.py] $case $path
        }
        lappend paths $path
    }
    set code [catch {exec timeout 60 $::python [file join $::root checks wide_space.py] --kit $kit {*}$paths} output]
    foreach path $paths {
        file delete $path
    }
    list $code [lsearch -all -inline -not -exact [split $output \n] "child process exited abnormally"]
}

# Returns {exit code, the case's line} of the check on one case.
proc wide_case {name} {
    lassign [wide_run [list $name]] code lines
    list $code [lindex $lines 0]
}

test wide-1 {two wide metal 2 lines at 0.24 um over a long run pass, and the line names the closest rule} {
    wide_run clean
} {0 {{clean: ok, closest to its space M2.e, 0.240 um of 0.24 um} {wide_space: PASS, 0 of 1 cells failed}}}

test wide-2 {one grid step under 0.24 um between wide metal 2 lines fails} {
    wide_case space_under
} {1 {space_under: FAIL, M2.e: 0.235 um, less than 0.24 um, at (0.0000, 0.6175) over a run of 4.000 um beside metal wider than 0.39 um}}

test wide-3 {lines of exactly 0.39 um are not wide, so 0.22 um between them passes} {
    wide_case narrow_both
} {0 {narrow_both: ok, no line beside wide metal within ten times the space}}

test wide-4 {one line of 0.395 um beside a narrow one is enough to ask 0.24 um} {
    wide_case one_wide
} {1 {one_wide: FAIL, M2.e: 0.220 um, less than 0.24 um, at (0.0000, 0.5050) over a run of 4.000 um beside metal wider than 0.39 um}}

test wide-5 {a run of exactly 1.0 um does not ask the wide space} {
    wide_case run_exact
} {0 {run_exact: ok, no line beside wide metal within ten times the space}}

test wide-6 {a run one grid step over 1.0 um does} {
    wide_case run_over
} {1 {run_over: FAIL, M2.e: 0.220 um, less than 0.24 um, at (0.0025, 0.6100) over a run of 1.005 um beside metal wider than 0.39 um}}

test wide-7 {the least of two short spaces is reported first, whichever lies lower} {
    list [wide_case two_gaps_a] [wide_case two_gaps_b]
} {{1 {two_gaps_a: FAIL, M2.e: 0.220 um, less than 0.24 um, at (0.0000, 1.3400) over a run of 4.000 um beside metal wider than 0.39 um and 1 more}} {1 {two_gaps_b: FAIL, M2.e: 0.220 um, less than 0.24 um, at (0.0000, 0.6100) over a run of 4.000 um beside metal wider than 0.39 um and 1 more}}}

test wide-8 {a passing cell names its least space, whichever lies lower} {
    list [wide_case least_a] [wide_case least_b]
} {{0 {least_a: ok, closest to its space M2.e, 0.250 um of 0.24 um}} {0 {least_b: ok, closest to its space M2.e, 0.250 um of 0.24 um}}}

test wide-9 {metal 1 keeps 0.22 um beside a line wider than 0.3 um: 0.215 um fails} {
    wide_case m1_under
} {1 {m1_under: FAIL, M1.e: 0.215 um, less than 0.22 um, at (0.0000, 0.4575) over a run of 2.000 um beside metal wider than 0.30 um}}

test wide-10 {metal 1 lines of exactly 0.3 um are not wide} {
    wide_case m1_narrow
} {0 {m1_narrow: ok, no line beside wide metal within ten times the space}}

test wide-11 {metals 3 and 5 are read from their own layers} {
    list [wide_case m3_under] [wide_case m5_under]
} {{1 {m3_under: FAIL, M3.e: 0.235 um, less than 0.24 um, at (0.0000, 0.6175) over a run of 4.000 um beside metal wider than 0.39 um}} {1 {m5_under: FAIL, M5.e: 0.235 um, less than 0.24 um, at (0.0000, 0.6175) over a run of 4.000 um beside metal wider than 0.39 um}}}

test wide-12 {beside metal 2 wider than 10 um over a run of more than 10 um, 0.595 um fails and 0.6 um passes} {
    list [wide_case f_under] [wide_case f_at]
} {{1 {f_under: FAIL, M2.f: 0.595 um, less than 0.60 um, at (5.5000, 10.7975) over a run of 11.000 um beside metal wider than 10.00 um}} {0 {f_at: ok, closest to its space M2.f, 0.600 um of 0.60 um}}}

# Against the hand reading of the drawing: strap_bands of SG13G2 at commit df96e29 left
# strap_gap, 0.22 um, between the OUT band (y -0.89 to -0.11) and the VSS band (0.11 to 0.89),
# both 0.78 um wide, over the OUT band's length of 2 x 3.62 um, centred on the origin.
test wide-13 {the metal 2 straps of pip_mirror_1to4 as drawn before the fix fail at 0.22 um over 7.24 um} {
    wide_case mirror_1to4_before
} {1 {mirror_1to4_before: FAIL, M2.e: 0.220 um, less than 0.24 um, at (0.0000, 0.0000) over a run of 7.240 um beside metal wider than 0.39 um}}

test wide-14 {one failing cell fails the verdict among passing ones} {
    lindex [wide_run {clean space_under}] 1 end
} {wide_space: FAIL, 1 of 2 cells failed}

test wide-15 {a layout with no metal on any layer of the rules fails rather than passing empty} -body {
    wide_case no_metal
} -match glob -result {1 {no_metal: FAIL, no metal on any layer that the rules name in *no_metal.gds}}

test wide-16 {a layout with two top cells fails} -body {
    wide_case two_tops
} -match glob -result {1 {two_tops: FAIL, *two_tops.gds holds 2 top cells, not one}}

test wide-17 {a missing layout fails} -body {
    wide_case missing
} -match glob -result {1 {missing: FAIL, no layout at *missing.gds}}

test wide-18 {a garbled layout fails} -body {
    makeFile "this is not a stream file" garbled.gds
    wide_case garbled
} -match glob -result {1 {garbled: FAIL, cannot read *garbled.gds: *}}

test wide-19 {a kit without rules here stops the check} -body {
    catch {exec timeout 60 $::python [file join $::root checks wide_space.py] --kit nokit x.gds} output
    set output
} -match glob -result {wide_space: no rules for kit 'nokit' (known: ihp)*}

test wide-20 {a configuration that cannot be read stops the check} -body {
    set code [catch {exec timeout 60 $::python [file join $::root checks wide_space.py] --kit ihp --config [file join [temporaryDirectory] none.toml]} output]
    list $code $output
} -match glob -result {1 {wide_space: cannot read *none.toml: *}}

cleanupTests

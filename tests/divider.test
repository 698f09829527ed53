source [file join [file dirname [info script]] common.tcl]

set divider_cases [file join $root tests cases divider]

# RUN AND MEASURE
# Runs a deck in a folder of its own, as signoff does, and then the bench's post script on
# what the deck wrote. An ngspice error or a failed measurement is an error, never a figure.
proc divider_figures {deck} {
    set folder [file join [temporaryDirectory] divider_[file rootname [file tail $deck]]]
    file delete -force $folder
    file mkdir $folder
    try {
        set log [exec timeout 600 sh -c {cd "$1" && exec ngspice -b "$2"} sh $folder $deck 2>@1]
        if {[regexp {(?n)^\s*(?:Error|ERROR|Fatal|FATAL)\M.*$} $log line]} {
            error "ngspice: [string trim $line]"
        }
        if {[catch {exec tclsh [file join $::root benches divider_measure.tcl] $folder 2>@1} output]} {
            error "measurement: $output"
        }
        set figures {}
        foreach name {phases_ok order_ok min_gap_ps skew_ps rise_error_ps fall_error_ps width_spread_ps hrr_lo_db} {
            if {![regexp "(?n)^$name = (\\S+)$" $output -> value] || ![string is double -strict $value]} {
                error "no $name in the measurement of $deck"
            }
            dict set figures $name $value
        }
        return $figures
    } finally {
        file delete -force $folder
    }
}

proc divider_case {name} {
    divider_figures [file join $::divider_cases $name.sp]
}

# The figures that differ from the expected ones by more than their tolerance.
# expected holds name {value tolerance} pairs; flags carry a tolerance of 0.
proc divider_misses {figures expected} {
    set misses {}
    dict for {name hand} $expected {
        lassign $hand value tolerance
        set read [dict get $figures $name]
        if {abs($read - $value) > $tolerance} {
            lappend misses "$name $read against $value"
        }
    }
    return $misses
}

# HAND VALUES
# Every case runs eight ideal pulses at f_LO 400 MHz (slot 312.5 ps) with 30 ps edges from 0
# to 1.8 V, read at 0.6 V. A rise passes 0.6 V 10 ps after it starts and a fall 20 ps after
# it starts, so the gap at the threshold is slot - width - 40 ps: 272.5 - 252.5 = 20 ps.
# Lengthening LO3 by d moves its fall by d and leaves the gap to LO4 at 20 - d ps.

test divider-1 {a correct set of phases reads phases_ok 1, order_ok 1, the designed 20 ps gap and no skew} -body {
    divider_misses [divider_case correct] {phases_ok {1 0} order_ok {1 0} min_gap_ps {20 1} skew_ps {0 0.1}}
} -result {}

# LO2 a slot late and LO3 a slot early: their errors are +312.5 and -312.5 ps, a spread of 625 ps.
test divider-2 {LO2 and LO3 exchanged read order_ok 0 and phases_ok 0} -body {
    divider_misses [divider_case swap23] {phases_ok {0 0} order_ok {0 0} skew_ps {625 0.5}}
} -result {}

test divider-3 {LO3 20 ps over LO4 at the threshold reads phases_ok 0 and min_gap_ps -20} -body {
    divider_misses [divider_case overlap20] {phases_ok {0 0} order_ok {1 0} min_gap_ps {-20 1}}
} -result {}

# Skew is the spread, max minus min, of the eight mean rising-edge errors after their mean is
# taken out. LO5 10 ps late: errors 0 and 10 ps less the mean 1.25 ps are -1.25 and 8.75 ps,
# a spread of 10 ps. The gap to LO6 shrinks to 10 ps.
test divider-4 {LO5 10 ps late reads skew_ps 10 and min_gap_ps 10} -body {
    divider_misses [divider_case shift5] {phases_ok {1 0} order_ok {1 0} min_gap_ps {10 1} skew_ps {10 0.5}}
} -result {}

# LO1 +10 ps and LO6 -4 ps: mean 0.75 ps, errors 9.25 and -4.75 ps, spread 14 ps, in both
# orders. The least gap is 10 ps in each, after LO1 in the first and before LO7 in the second.
test divider-5 {unequal shifts of LO1 and LO6 read skew_ps 14 in both orders} -body {
    set misses {}
    foreach name {shifts16 shifts61} {
        foreach miss [divider_misses [divider_case $name] {phases_ok {1 0} order_ok {1 0} min_gap_ps {10 1} skew_ps {14 0.5}}] {
            lappend misses "$name: $miss"
        }
    }
    return $misses
} -result {}

# Every phase 100 ps late and LO0 10 ps later still: the common 100 ps drops out and the
# spread is that of LO0 alone, 10 ps, although LO0 is the phase the window starts on.
test divider-6 {a common delay drops out of skew_ps, and a late LO0 reads 10 ps} -body {
    divider_misses [divider_case offset] {phases_ok {1 0} order_ok {1 0} min_gap_ps {10 1} skew_ps {10 0.5}}
} -result {}

test divider-7 {LO3 missing in one period of the window reads phases_ok 0 and order_ok 0} -body {
    divider_misses [divider_case missing3] {phases_ok {0 0} order_ok {0 0}}
} -result {}

test divider-8 {LO5 held low fails the measurement} -body {
    list [catch {divider_case stuck5} message] $message
} -match glob -result {1 {measurement: divider_measure: lo5 does not cross 0.6 V both ways in the window*}}

test divider-9 {a deck without LO7 fails the run} -body {
    list [catch {divider_case absent7} message] $message
} -match glob -result {1 {ngspice: Error: no such vector lo7*}}

test divider-10 {a run that ends inside the window fails the measurement} -body {
    list [catch {divider_case short_run} message] $message
} -match glob -result {1 {measurement: divider_measure: the run ends at * before the window ends *}}

test divider-11 {a 1 ps gap at the threshold still reads phases_ok 1} -body {
    divider_misses [divider_case gap1] {phases_ok {1 0} order_ok {1 0} min_gap_ps {1 0.1}}
} -result {}

test divider-12 {a 1 ps overlap at the threshold reads phases_ok 0} -body {
    divider_misses [divider_case overlap1] {phases_ok {0 0} order_ok {1 0} min_gap_ps {-1 0.1}}
} -result {}

# EDGES AND THE REJECTION THEY ALLOW
# Pulses exactly an eighth of the period wide at the threshold (width slot - 40 ps) with the
# 5:7:5 weights leave the residual of the counts, HRR3 47.82 and HRR5 52.26 dB. The Fourier
# sum of rectangular pulses gives 30.28 and 30.34 dB with the odd pulses 10 ps late, and 26.04
# and 25.65 dB with the odd rises 30 ps late and their falls on time.
test divider-19 {ideal eighth-wide pulses read the residual of the counts and no edge error} -body {
    divider_misses [divider_case eighth] {rise_error_ps {0 0.1} fall_error_ps {0 0.1} width_spread_ps {0 0.1} hrr_lo_db {47.82 0.05}}
} -result {}

test divider-20 {odd pulses 10 ps late read 30.28 dB and 5 ps of rise and fall error about the mean} -body {
    divider_misses [divider_case odd_shift10] {rise_error_ps {5 0.1} fall_error_ps {5 0.1} width_spread_ps {0 0.1} hrr_lo_db {30.28 0.05}}
} -result {}

test divider-21 {odd rises 30 ps late with their falls on time read HRR5 25.65 dB, 15 ps of rise error and none on the falls} -body {
    divider_misses [divider_case odd_rise30] {rise_error_ps {15 0.1} fall_error_ps {0 0.1} width_spread_ps {30 0.1} hrr_lo_db {25.65 0.05}}
} -result {}

test divider-22 {a phase that rises and never falls fails the measurement} -body {
    list [catch {divider_case stuck_high6} message] [string match {*lo6*} $message]
} -result {1 1}

test divider-23 {a window file without the weights fails the measurement} -body {
    set folder [file join [temporaryDirectory] divider_weights]
    file delete -force $folder
    file mkdir $folder
    exec timeout 600 sh -c {cd "$1" && exec ngspice -b "$2"} sh $folder [file join $divider_cases correct.sp] 2>@1
    set channel [open [file join $folder divider.window]]
    set lines [lsearch -all -inline -not -regexp [split [read $channel] \n] {weight_[ab]}]
    close $channel
    set channel [open [file join $folder divider.window] w]
    puts $channel [join $lines \n]
    close $channel
    list [catch {exec tclsh [file join $root benches divider_measure.tcl] $folder 2>@1} message] $message
} -cleanup {
    file delete -force $folder
} -match glob -result {1 {divider_measure: no weight_a in *divider.window*}}

# BENCH DECK
# benches/divider.sp on the kit's tt models at 1.8 V with ideal phases in place of lo8, as
# bench_on_schematic builds it. The drawn lo8 is held by the divider bench under signoff.
# This test keeps the stand-in of tests/cases/divider/lo8_stand_in.spice, whose gap follows
# from its sources, so it holds only the deck, its include and the post script together.
# The bench deck on the stand-in lo8 under a header of the kit's library section; writes it
# into the scratch folder and returns its path.
proc divider_stand_in {section} {
    set channel [open [file join $::root benches divider.sp]]
    set lines [lrange [split [read $channel] \n] 1 end]
    close $channel
    set header ""
    if {$section ne ""} {
        set header ".lib $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice $section\n"
    }
    append header ".param vdd = 1.8\n.temp 27\n.include [file join $::divider_cases lo8_stand_in.spice]"
    makeFile "divider on a stand-in lo8\n$header\n[string map [list {$ROOT} $::root] [join $lines \n]]" \
        divider_stand_in_$section.sp
}

# Runs a deck in a folder of its own; returns the runs it listed and the phases_ok of each.
proc divider_listed {deck} {
    set folder [file join [temporaryDirectory] divider_listed]
    file delete -force $folder
    file mkdir $folder
    try {
        exec timeout 600 sh -c {cd "$1" && exec ngspice -b "$2"} sh $folder $deck 2>@1
        set channel [open [file join $folder divider.runs]]
        set runs [split [string trim [read $channel]] \n]
        close $channel
        set output [exec tclsh [file join $::root benches divider_measure.tcl] $folder 2>@1]
        return [list $runs [regexp -all -inline {(?n)^phases_ok = \S+$} $output]]
    } finally {
        file delete -force $folder
    }
}

test divider-13 {the divider bench runs end to end on a stand-in lo8 and reads the stand-in's 20 ps gap} -body {
    set figures [divider_figures [divider_stand_in tt]]
    divider_misses $figures {phases_ok {1 0} order_ok {1 0} min_gap_ps {20 1} skew_ps {0 0.1}}
} -result {}

test divider-16 {a corner run of the bench deck releases RSTB five times and powers up once} -body {
    divider_listed [divider_stand_in tt]
} -result {{release1 release2 release3 release4 release5 powerup} {{phases_ok = 1} {phases_ok = 1} {phases_ok = 1} {phases_ok = 1} {phases_ok = 1} {phases_ok = 1}}}

test divider-17 {a mismatch sample of the bench deck runs release 1 alone} -body {
    divider_listed [divider_stand_in tt_mm]
} -result {release1 {{phases_ok = 1}}}

test divider-18 {a header that does not say whether mismatch is on stops the run} -body {
    list [catch {divider_listed [divider_stand_in ""]} message] [string match *mc_mm_switch* [string tolower $message]]
} -result {1 1}

# SEVERAL RUNS IN ONE FOLDER
# The bench deck lists its release and power-up runs in divider.runs; each is measured in turn.
proc divider_runs {names} {
    set folder [file join [temporaryDirectory] divider_runs]
    file delete -force $folder
    file mkdir $folder
    try {
        foreach {name deck} $names {
            exec timeout 600 sh -c {cd "$1" && exec ngspice -b "$2"} sh $folder [file join $::divider_cases $deck.sp] 2>@1
            if {[file exists [file join $folder divider.wave]]} {
                file rename [file join $folder divider.wave] [file join $folder $name.wave]
                file rename [file join $folder divider.window] [file join $folder $name.window]
            }
        }
        set channel [open [file join $folder divider.runs] w]
        puts $channel [join [dict keys $names] \n]
        close $channel
        if {[catch {exec tclsh [file join $::root benches divider_measure.tcl] $folder 2>@1} output]} {
            return [list error $output]
        }
        return [regexp -all -inline {(?n)^phases_ok = \S+$} $output]
    } finally {
        file delete -force $folder
    }
}

test divider-14 {each listed run is measured, a failing one among good ones shows} -body {
    divider_runs {first correct second overlap20 third correct}
} -result {{phases_ok = 1} {phases_ok = 0} {phases_ok = 1}}

test divider-15 {a listed run without its waveforms fails the measurement} -body {
    divider_runs {first correct second absent7}
} -match glob -result {error {divider_measure: no */second.window*}}

cleanupTests

package require tcltest
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require pip

# Runs a Tcl script inside Magic with the kit's technology and returns {code output}.
# A hung Magic is stopped after 300 s and the test then fails on its missing output.
proc run_magic {script {kit sky130}} {
    set rc [dict get [list sky130 [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc] \
                          ihp [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]] $kit]
    set file [makeFile "lappend auto_path [list [file join $::root lib]]\npackage require pip\n$script\nquit -noprompt\n" magic_[pid].tcl]
    set code [catch {exec timeout 300 magic -dnull -noconsole -rcfile $rc $file 2>@1} output]
    removeFile $file
    return [list $code $output]
}

# Runs an ngspice deck and returns the values printed under the names, as a dict.
# A name that the run did not print is an error, so a broken deck never reads as a figure.
proc ngspice_figures {deck names {seconds 300}} {
    set output [exec timeout $seconds ngspice -b $deck 2>@1]
    set values {}
    foreach name $names {
        if {![regexp "(?n)^$name = (\\S+)" $output -> value] || ![string is double -strict $value]} {
            error "no $name in the output of $deck"
        }
        dict set values $name $value
    }
    return $values
}

# A bench deck with the kit's tt models, 1.8 V and 27 C in place of what signoff supplies,
# and the named cells from their hand-written schematics, or from the files given.
proc bench_on_schematic {bench names cells {seconds 900} {files {}}} {
    set channel [open [file join $::root benches $bench.sp]]
    set lines [lrange [split [read $channel] \n] 1 end]
    close $channel
    set text "[file tail $bench] on the schematic
.lib $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd = 1.8
.temp 27
"
    foreach cell $cells {
        lappend files [file join $::root cells $cell.spice]
    }
    foreach file $files {
        append text ".include $file\n"
    }
    append text [string map [list {$ROOT} $::root] [join $lines \n]]
    set name [file tail $bench].sp
    set deck [makeFile $text $name]
    set values [ngspice_figures $deck $names $seconds]
    removeFile $name
    return $values
}

proc ngspice_figure {deck name} {
    return [dict get [ngspice_figures $deck [list $name]] $name]
}

# Small-signal Rsw at tt of the switch as the mixer core draws it (its fingers in
# parallel), without the wiring, which only adds to it.
proc rsw_at_tt {units} {
    set params [pip::mixcore_params $units]
    set deck [makeFile "rsw floor
.lib $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
xswitch drain gate 0 0 sky130_fd_pr__nfet_01v8 w=[dict get $params w] l=[dict get $params l] m=$units
vgate gate 0 1.8
idrain 0 drain dc 0 ac 1
.control
set num_threads=1
ac lin 1 1k 1k
let rsw = real(v(drain))
print rsw
.endc
.end
" rsw_floor.sp]
    set value [ngspice_figure $deck rsw]
    removeFile rsw_floor.sp
    return $value
}

# The Python that has KLayout's module, for the guard-ring check and its cases.
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]

package require tcltest
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require pip

# Runs a Tcl script inside Magic with the SKY130 technology and returns {code output}.
# A hung Magic is stopped after 300 s and the test then fails on its missing output.
proc run_magic {script} {
    set rc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    set file [makeFile "lappend auto_path [list [file join $::root lib]]\npackage require pip\n$script\nquit -noprompt\n" magic_[pid].tcl]
    set code [catch {exec timeout 300 magic -dnull -noconsole -rcfile $rc $file 2>@1} output]
    removeFile $file
    return [list $code $output]
}


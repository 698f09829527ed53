# Magic's extracted capacitance of three parallel metal 3 tracks, 100 um long, 0.6 um wide and
# 0.4 um apart, on SKY130 (the channel tracks of lo8). Run from the project's root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc benches/probes/m3_track_cap.tcl
# It writes build/probes/m3_track_cap/tracks.spice and prints each track's capacitance a um.

set root [pwd]
lappend auto_path [file join $root lib]
package require pip
set folder [file join $root build probes m3_track_cap]
file mkdir $folder
set pip::out $folder
pip::kit

pip::new_cell tracks
foreach net {A B C} y {0 1.0 2.0} index {1 2 3} {
    pip::paint m3 0 $y 100 [expr {$y + 0.6}]
    pip::label $net m3 1 $y 2 [expr {$y + 0.6}] $index
}
cd $folder
magic::select top cell
extract all
ext2spice cthresh 0
ext2spice

# SUMS
set channel [open tracks.spice]
foreach line [split [read $channel] \n] {
    if {![regexp {^C\S* (\S+) (\S+) (\S+)f$} $line -> a b value]} continue
    foreach net [list $a $b] {
        if {$net in {A B C}} {
            set total($net) [expr {([info exists total($net)] ? $total($net) : 0) + $value}]
        }
    }
}
close $channel
foreach net {A B C} {
    puts [format "track_%s_ff_per_um = %.4f" $net [expr {$total($net) / 100.0}]]
}
cd $root
quit -noprompt

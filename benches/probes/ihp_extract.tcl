# Run with: magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc benches/probes/ihp_extract.tcl
# Writes the netlists into $IHP_EXTRACT (default /tmp/ihp_extract) and prints their devices.

set folder [expr {[info exists ::env(IHP_EXTRACT)] ? $::env(IHP_EXTRACT) : "/tmp/ihp_extract"}]
file mkdir $folder
cd $folder

# ONE DEVICE OF EACH KIND FROM THE KIT GENERATORS
foreach {name device parameters} {
    switch_nf5 sg13_lv_nmos {w 2.55 l 0.13 nf 5 guard 0}
    rp_segment rsil {w 2 l 37 guard 0}
    bb_unit cap_cmim {w 30 l 30}
} {
    load $name -silent
    box 0 0 0 0
    sg13g2::${device}_draw [dict merge [sg13g2::${device}_defaults] $parameters]
    select top cell
    extract all
    ext2spice lvs
    ext2spice

    set netlist [open $name.spice]
    foreach line [split [read $netlist] "\n"] {
        if {[string match "X*" $line]} { puts "$name: $line" }
    }
    close $netlist
}
quit -noprompt

source [file join [file dirname [info script]] common.tcl]
pip::use_kit sky130

test cbb-1 {the BB capacitor from ngspice agrees with the kit's area and perimeter coefficients} -body {
    set simulated [ngspice_figure [file join $root benches probes cbb.sp] cbb_pf]
    # three 30 by 30 um units, 2.00 fF/um2 and 0.19 fF/um from the generator's defaults
    set hand [expr {3 * (2.00 * 30 * 30 + 0.19 * 4 * 30) / 1000.0}]
    expr {abs($simulated / $hand - 1) < 0.01 ? "ok" : "off: $simulated against $hand"}
} -result ok

test rsw-1 {the small-signal Rsw of the probe agrees with a DC reading at 1 mV} -body {
    set deck [makeFile "rsw by dc
.lib $env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt
xswitch drain gate 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 m=5
vgate gate 0 1.8
vdrain drain 0 1m
.control
op
let rsw_dc = 1m/(-i(vdrain))
print rsw_dc
.endc
.end
" rsw_dc.sp]
    set dc [ngspice_figure $deck rsw_dc]
    removeFile rsw_dc.sp
    set ac [ngspice_figure [file join $root benches probes rsw.sp] rsw_15um]
    expr {abs($dc / $ac - 1) < 0.02 ? "ok" : "off: dc $dc against ac $ac"}
} -result ok

# The specification asks for switches above 50 ohm, held at tt at every size.
test rsw-2 {every built size keeps Rsw above 50 ohm at tt} -body {
    lmap size $pip::sizes {
        set rsw [rsw_at_tt $size]
        expr {$rsw > 50 ? "ok" : "size $size: $rsw ohm"}
    }
} -result {ok ok}

test rsw-3 {one finger more than the largest size falls below the floor} -body {
    set rsw [rsw_at_tt [expr {[lindex $pip::sizes end] + 1}]]
    expr {$rsw < 50 ? "below" : "still $rsw ohm"}
} -result below

cleanupTests

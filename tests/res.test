source [file join [file dirname [info script]] common.tcl]
pip::use_kit sky130

test res-1 {just under the smallest value that the segments make} -body {
    pip::res_plan p 11.5
} -returnCodes error -result {p: -ohms 11.5 is below the smallest value that 16 parallel segments of 2.0 um make, 11.6}

test res-2 {just over the smallest value} {
    pip::res_plan p 11.7
} {mode parallel segments 16 l 2.02}

test res-3 {just over the largest value} -body {
    pip::res_plan p 19400
} -returnCodes error -result {p: -ohms 19400 is above the largest value that 16 series segments of 20.0 um make, 19289}

test res-4 {just under the largest value} {
    pip::res_plan p 19000
} {mode series segments 16 l 19.67}

test res-5 {zero and negative values} -body {
    list [catch {pip::res_plan p 0} a] $a [catch {pip::res_plan p -5} b] $b
} -result {1 {p: -ohms must be a positive number of ohms, got '0'} 1 {p: -ohms must be a positive number of ohms, got '-5'}}

test res-6 {a non-number is caught before planning} -body {
    pip::getargs pip::res_array {ohms 0 name ""} {-ohms 54R}
} -returnCodes error -result {pip::res_array: -ohms must be a number, got '54R'}

test res-7 {Rp: six segments in parallel} {
    pip::res_plan p 54
} {mode parallel segments 6 l 4.44}

test res-8 {series segments chain from P to N} {
    lmap device [pip::res_array_devices series 3 4.59] {lindex $device 1}
} {{P n1 VSS} {n1 n2 VSS} {n2 N VSS}}

test res-11 {an unknown kind} -body {
    pip::res_array -kind poly -segments 2 -l 10
} -returnCodes error -result {pip::res_array: -kind must be res, hres or xres, got 'poly'}

test res-12 {p+ poly is sized by value only} -body {
    pip::res_array -ohms 1000 -segments 2
} -returnCodes error -result {pip::res_array: -kind res is sized by -ohms, not -segments and -l}

test res-13 {xhigh_po is sized by segments only} -body {
    pip::res_array -kind xres -ohms 1e6 -segments 8 -l 40
} -returnCodes error -result {pip::res_array: -kind xres is sized by -segments and -l, not -ohms}

test res-14 {xhigh_po segment just over the longest} -body {
    pip::res_array -kind xres -segments 8 -l 60.01
} -returnCodes error -result {pip::res_array: -l 60.01 is outside 0.5 to 60.0 um for -kind xres}

test res-15 {xhigh_po segment just under the shortest} -body {
    pip::res_array -kind xres -segments 8 -l 0.49
} -returnCodes error -result {pip::res_array: -l 0.49 is outside 0.5 to 60.0 um for -kind xres}

test res-16 {xhigh_po without a segment count} -body {
    pip::res_array -kind xres -l 40
} -returnCodes error -result {pip::res_array: -segments must be a whole number of at least 1, got '0'}

test res-17 {xhigh_po chain names its segments from P to N} {
    lmap device [pip::res_array_devices series 2 42.5 xres] {lrange $device 1 2}
} {{{P n1 VSS} sky130_fd_pr__res_xhigh_po_0p35} {{n1 N VSS} sky130_fd_pr__res_xhigh_po_0p35}}

test res-18 {high_po 0.69 is sized by segments only} -body {
    pip::res_array -kind hres -ohms 21e3 -segments 8 -l 44
} -returnCodes error -result {pip::res_array: -kind hres is sized by -segments and -l, not -ohms}

test res-19 {high_po 0.69 segment just over the longest} -body {
    pip::res_array -kind hres -segments 8 -l 60.01
} -returnCodes error -result {pip::res_array: -l 60.01 is outside 0.5 to 60.0 um for -kind hres}

test res-20 {high_po 0.69 segment just under the shortest} -body {
    pip::res_array -kind hres -segments 1 -l 0.49
} -returnCodes error -result {pip::res_array: -l 0.49 is outside 0.5 to 60.0 um for -kind hres}

test res-21 {high_po 0.69 chain names its segments from P to N} {
    lmap device [pip::res_array_devices series 3 44 hres] {lrange $device 1 2}
} {{{P n1 VSS} sky130_fd_pr__res_high_po_0p69} {{n1 n2 VSS} sky130_fd_pr__res_high_po_0p69} {{n2 N VSS} sky130_fd_pr__res_high_po_0p69}}

# Joint n4 of an eight-segment chain, between segments 4 and 5, lies at the top with both
# terminals, and n3 at the bottom.
test res-22 {a drawn high_po chain returns its joints between the terminals} -setup {
    set out [makeDirectory res22_out]
} -body {
    lassign [run_magic "set pip::out [list $out]
set info \[pip::res_array_cell -kind hres -segments 8 -l 44 -name chain\]
lassign \[dict get \$info terminals P\] px1 py1 px2 py2
lassign \[dict get \$info terminals N\] nx1 ny1 nx2 ny2
lassign \[lindex \[dict get \$info links\] 3\] lx1 ly1 lx2 ly2
lassign \[lindex \[dict get \$info links\] 2\] bx1 by1 bx2 by2
puts \"LINKS \[llength \[dict get \$info links\]\] \[expr {\$ly1 == \$py1 && \$ly1 == \$ny1}\] \[expr {\$px2 < \$lx1 && \$lx2 < \$nx1}\] \[expr {\$by2 < \$ly1}\]\""] code output
    set channel [open [file join $out sky130 spice chain.spice]]
    set lines [split [read $channel] \n]
    close $channel
    list [regexp -inline {LINKS [^\n]*} $output] [lindex $lines 1] [llength [lsearch -all $lines XR*]] \
        [file exists [file join $out sky130 gds chain.gds]]
} -cleanup {
    removeDirectory res22_out
} -result {{{LINKS 7 1 1 1}} {.subckt chain P N VSS} 8 1}

test res-23 {a 44 um high_po 0.69 segment reads 21.2 kohm in ngspice at tt} {
    set netlist [pip::spice_text rtest {P N VSS} [pip::res_array_devices series 1 44 hres]]
    set deck [makeFile "resistor check\n.lib $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt\n$netlist\nX1 p 0 0 rtest\nV1 p 0 1\n.control\nop\nprint 1/(-i(v1))\n.endc\n.end\n" rtest_hres.sp]
    set output [exec timeout 300 ngspice -b $deck 2>@1]
    removeFile rtest_hres.sp
    regexp {1/\(-i\(v1\)\) = (\S+)} $output -> value
    format %.1f [expr {$value / 1e3}]
} 21.2

# The planned value against ngspice with the kit's model at tt and 27 C.
proc simulated_ohms {ohms} {
    set plan [pip::res_plan p $ohms]
    set netlist [pip::spice_text rtest {P N VSS} \
        [pip::res_array_devices [dict get $plan mode] [dict get $plan segments] [dict get $plan l]]]
    set deck [makeFile "resistor check\n.lib $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt\n$netlist\nX1 p 0 0 rtest\nV1 p 0 1\n.control\nop\nprint 1/(-i(v1))\n.endc\n.end\n" rtest.sp]
    set output [exec timeout 300 ngspice -b $deck 2>@1]
    removeFile rtest.sp
    if {![regexp {1/\(-i\(v1\)\) = (\S+)} $output -> value]} {
        error "no resistance in the ngspice output"
    }
    return $value
}

test res-9 {54 ohm planned is within 1 % of ngspice} {
    set value [simulated_ohms 54]
    expr {abs($value / 54.0 - 1) < 0.01 ? "ok" : "off: $value"}
} ok

test res-10 {1000 ohm planned is within 1 % of ngspice} {
    set value [simulated_ohms 1000]
    expr {abs($value / 1000.0 - 1) < 0.01 ? "ok" : "off: $value"}
} ok

cleanupTests

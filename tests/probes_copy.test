# lo8_copy.tcl, the netlist editor of the extracted lo8 study (doc/lo8_sky130.md)
source [file join [file dirname [info script]] common.tcl]

set copy_tool [file join $root benches probes lo8_copy.tcl]
set copy_case [file join $root tests cases lo8_copy lo8.spice]

# Runs the tool on the case and returns {code output lines of the copy}
proc copy_run {args} {
    set out [makeFile "" lo8_copy_out.spice]
    set code [catch {exec tclsh $::copy_tool {*}[lreplace $args 1 1 $out]} output]
    set lines {}
    if {$code == 0} {
        set channel [open $out]
        set lines [split [string trim [read $channel]] \n]
        close $channel
    }
    removeFile lo8_copy_out.spice
    return [list $code $output $lines]
}

proc line_of {lines name} {
    foreach line $lines {
        if {[lindex $line 0] eq $name} {return $line}
    }
    return ""
}

test copy-1 {each device falls in its group and takes its multiplier} -body {
    lassign [copy_run $copy_case OUT -multiply {nor_p 4 nor_n 3 latch_out_c 3 latch_out 2 latch_in 2 latch_c 3 nand 2 clock2 5}] code output lines
    list $code [lmap name {X0 X1 X2 X3 X4 X5 X6 X7 X8 X9 X10} {lindex [line_of $lines $name] end}]
} -result {0 {l=0.15 m=5 m=4 m=3 m=3 m=2 m=2 m=3 m=2 m=2 l=0.15}}

test copy-2 {capacitors scale, devices keep their lines} -body {
    lassign [copy_run $copy_case OUT -capacitance 0.5] code output lines
    list $code [line_of $lines Cw0] [line_of $lines Cw1] [line_of $lines X1]
} -result {0 {Cw0 ck ckb 2.385e-14} {Cw1 q3 VSS 1e-15} {X1 cn2 cn1 VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15}}

test copy-3 {the chain replaces every device gated by the pins and the first two chain nets} -body {
    lassign [copy_run $copy_case OUT -chain 1] code output lines
    set chain [lmap line $lines {expr {[string match XCHAIN* $line] ? [lrange $line 0 2] : [continue]}}]
    list $code [line_of $lines X0] [line_of $lines X1] [llength $chain] [lindex $chain 3] [lindex $chain 7]
} -result {0 {} {} 16 {XCHAINPa1 a2 a1} {XCHAINPa3 ck a3}}

test copy-4 {a group that matches no device stops the copy} -body {
    lassign [copy_run $copy_case OUT -multiply {clock3 2}] code output
    list $code $output
} -match glob -result {1 {lo8_copy: group clock3 matched no device of *lo8.spice}}

test copy-5 {an unknown group, a multiplier below one and a garbled scale stop the copy} -body {
    set result {}
    foreach options {{-multiply {latch 2}} {-multiply {nand 0}} {-capacitance 0.5x}} {
        lappend result [lrange [copy_run $copy_case OUT {*}$options] 0 1]
    }
    set result
} -result {{1 {lo8_copy: no group 'latch'}} {1 {lo8_copy: the multiplier of nand must be a whole number of at least 1, got '0'}} {1 {lo8_copy: -capacitance must be a number of at least 0, got '0.5x'}}}

test copy-6 {a missing netlist and a line it cannot read stop the copy} -body {
    set bad [makeFile ".subckt lo8 A B\nX1 a b\n.ends\n" lo8_copy_bad.spice]
    set result [list [lrange [copy_run [file join $root no_such.spice] OUT] 0 1] [lrange [copy_run $bad OUT] 0 1]]
    removeFile lo8_copy_bad.spice
    set result
} -match glob -result {{1 {lo8_copy: cannot read *no_such.spice}} {1 {lo8_copy: unparsed device line: X1 a b}}}

test copy-7 {a netlist without lo8 stops the copy} -body {
    set other [makeFile ".subckt other A B\nX1 a b c d nfet w=1\n.ends\n" lo8_copy_other.spice]
    set result [lrange [copy_run $other OUT] 0 1]
    removeFile lo8_copy_other.spice
    set result
} -match glob -result {1 {lo8_copy: * holds no subcircuit lo8}}

cleanupTests

# Edited copy of an extracted lo8 netlist, for the timing study of the extracted cell
# (doc/lo8_sky130.md, Earlier layouts).
#
#   tclsh benches/probes/lo8_copy.tcl IN OUT ?-capacitance F? ?-multiply {GROUP N ...}? ?-chain 1?
#
# -capacitance scales every wiring capacitor, -multiply gives the devices of a group the
# multiplier N, and -chain 1 replaces the two clock chains by four-stage chains (0.9/1.8,
# 3/6.6, 10/22 and 32/72 um) without wiring, ck from CKP and ckb from CKN. A device falls in
# the first group whose rule it meets, in this order:
#   nand        a phase gate's NAND3: drain or source on xpK_n1 or xpK_n2, or a pfet on offK
#   nor_p nor_n the NOR's pfets and nfets: drain or source on d0 or xd0_*
#   latch_out_c output inverter of ring stage 0, 1, 3 or 5 (gate xlK_x)
#   latch_out   output inverter of the other ring stages
#   latch_c     any other device of ring stage 0, 1, 3 or 5 (drain or source on xlK_*)
#   latch_in    clocked input stage of the other ring stages (drain or source on xlK_n1, xlK_p1)
#   clock2      second stage of the clock chains (gate cn1 or cp1)
#   clock3      third stage of the clock chains (gate cn2 or cp2)
# The netlist must be Magic's flat extraction of lo8: X lines "X d g s b model w=... l=...",
# C lines "C a b value". Anything else in the subcircuit stops the script.

proc fail {message} {
    puts stderr "lo8_copy: $message"
    exit 1
}

proc group {d g s model} {
    set ds [list $d $s]
    foreach net $ds {
        if {[regexp {^xp[0-7]_n[12]$} $net]} {return nand}
    }
    if {[string match *pfet* $model] && ([regexp {^off[0-7]$} $d] || [regexp {^off[0-7]$} $s])} {
        return nand
    }
    foreach net $ds {
        if {$net eq "d0" || [string match xd0_* $net]} {
            return [expr {[string match *pfet* $model] ? "nor_p" : "nor_n"}]
        }
    }
    if {[regexp {^xl([0-7])_x$} $g -> k]} {
        return [expr {$k in {0 1 3 5} ? "latch_out_c" : "latch_out"}]
    }
    foreach net $ds {
        if {[regexp {^xl([0135])_} $net]} {return latch_c}
    }
    foreach net $ds {
        if {[regexp {^xl[0-7]_[np]1$} $net]} {return latch_in}
    }
    if {$g in {cn1 cp1}} {return clock2}
    if {$g in {cn2 cp2}} {return clock3}
    return ""
}

if {[llength $argv] < 2 || [llength $argv] % 2} {
    fail "usage: tclsh lo8_copy.tcl IN OUT ?-capacitance F? ?-multiply {GROUP N ...}? ?-chain 0|1?"
}
lassign $argv in out
set capacitance 1.0
set multiply {}
set chain 0
foreach {option value} [lrange $argv 2 end] {
    switch -- $option {
        -capacitance {
            if {![string is double -strict $value] || $value < 0} {fail "-capacitance must be a number of at least 0, got '$value'"}
            set capacitance $value
        }
        -multiply {
            if {[catch {dict size $value}]} {fail "-multiply takes GROUP N pairs, got '$value'"}
            dict for {name n} $value {
                if {$name ni {nand nor_p nor_n latch_out_c latch_out latch_c latch_in clock2 clock3}} {
                    fail "no group '$name'"
                }
                if {![string is integer -strict $n] || $n < 1} {fail "the multiplier of $name must be a whole number of at least 1, got '$n'"}
            }
            set multiply $value
        }
        -chain {
            if {$value ni {0 1}} {fail "-chain must be 0 or 1, got '$value'"}
            set chain $value
        }
        default {fail "unknown option '$option'"}
    }
}
if {[catch {open $in} channel]} {fail "cannot read $in"}
set lines [split [read $channel] \n]
close $channel

set inside 0
set seen 0
set counts [dict create]
set result {}
foreach line $lines {
    set words [regexp -all -inline {\S+} $line]
    set first [lindex $words 0]
    if {[string match -nocase .subckt $first]} {
        set inside [expr {[lindex $words 1] eq "lo8"}]
        if {$inside} {set seen 1}
        lappend result $line
        continue
    }
    if {!$inside || $line eq "" || [string index $first 0] eq "*"} {
        lappend result $line
        continue
    }
    if {[string match -nocase .ends* $first]} {
        if {$chain} {
            set sizes {{0.9 1.8} {3 6.6} {10 22} {32 72}}
            foreach {pin prefix last} {CKP a ck CKN b ckb} {
                set nodes [list $pin ${prefix}1 ${prefix}2 ${prefix}3 $last]
                for {set i 0} {$i < 4} {incr i} {
                    lassign [lindex $sizes $i] wn wp
                    set a [lindex $nodes $i]
                    set y [lindex $nodes [expr {$i + 1}]]
                    lappend result "XCHAINN$prefix$i $y $a VSS VSS sky130_fd_pr__nfet_01v8 w=$wn l=0.15"
                    lappend result "XCHAINP$prefix$i $y $a VDD VDD sky130_fd_pr__pfet_01v8 w=$wp l=0.15"
                }
            }
        }
        set inside 0
        lappend result $line
        continue
    }
    switch -glob -- [string toupper [string index $first 0]] {
        X {
            if {[llength $words] < 6} {fail "unparsed device line: $line"}
            lassign $words name d g s b model
            if {$chain && $g in {CKP CKN cn1 cn2 cp1 cp2}} continue
            set kind [group $d $g $s $model]
            if {$kind ne "" && [dict exists $multiply $kind]} {
                append line " m=[dict get $multiply $kind]"
                dict incr counts $kind
            }
            lappend result $line
        }
        C {
            if {[llength $words] != 4 || [catch {expr {double([lindex $words 3])}} value]} {
                fail "unparsed capacitor line: $line"
            }
            lappend result [format "%s %s %s %.6g" {*}[lrange $words 0 2] [expr {$value * $capacitance}]]
        }
        default {fail "unparsed line in lo8: $line"}
    }
}
if {!$seen} {fail "$in holds no subcircuit lo8"}
dict for {name n} $multiply {
    if {![dict exists $counts $name]} {fail "group $name matched no device of $in"}
}
set channel [open $out w]
puts $channel [join $result \n]
close $channel
dict for {name count} $counts {puts "$name = $count devices"}

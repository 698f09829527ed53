set here [file dirname [file normalize [info script]]]
set netlist [file normalize [lindex [concat $argv [list [file join $here .. .. cells lo8.spice]]] 0]]

# NETLIST
set channel [open $netlist]
set text [read $channel]
close $channel
set cell ""
set instances {}
foreach line [split $text \n] {
    set words [regexp -all -inline {\S+} $line]
    if {[llength $words] == 0} continue
    set first [string tolower [lindex $words 0]]
    if {$first eq ".subckt"} {
        set cell [lindex $words 1]
        set ports($cell) {}
        foreach word [lrange $words 2 end] {
            if {[string first = $word] < 0} { lappend ports($cell) $word }
        }
    } elseif {$first eq ".ends"} {
        set cell ""
    } elseif {$cell eq "lo8" && [string index $first 0] eq "x"} {
        set nets {}
        foreach word [lrange $words 1 end] {
            if {[string first = $word] < 0} { lappend nets $word }
        }
        lappend instances [list [lindex $words 0] [lindex $nets end] [lrange $nets 0 end-1]]
    }
}

# Each instance becomes a list of pin names bound to nets, in its subcircuit's port order.
set gates {}
set ring {}
set synchroniser {}
foreach instance $instances {
    lassign $instance name type nets
    if {[llength $nets] != [llength $ports($type)]} {
        error "$name: [llength $nets] nets for the [llength $ports($type)] ports of $type"
    }
    set pins {}
    foreach port $ports($type) net $nets { lappend pins $port $net }
    # lo8_ and the probe's lo8lp_ gates share their logic
    if {![regsub {^lo8(lp)?_} $type {} kind]} {
        error "$name: no logic for $type"
    }
    switch -- $kind {
        inv - nor2 - nor4 - token - phase { lappend gates [list $name $kind $pins] }
        latch - latch_x2 - latch_x3 { lappend ring [list $name $kind $pins] }
        latch_reset { lappend synchroniser [list $name $kind $pins] }
        default { error "$name: no logic for $type" }
    }
}
set latches [concat $ring $synchroniser]
set outputs {LO0 LO1 LO2 LO3 LO4 LO5 LO6 LO7}
puts "netlist = $netlist"
puts "ring_latches = [llength $ring]"
puts "synchroniser_latches = [llength $synchroniser]"
puts "gates = [llength $gates]"

# EVALUATION
# settle: the combinational gates and the transparent latches are evaluated until no net
# changes. Opaque latches keep their Q. The nets are an array named by the caller.
proc settle {valuesName} {
    upvar 1 $valuesName value
    global gates latches
    for {set pass 0} {$pass < 64} {incr pass} {
        set changed 0
        foreach gate $gates {
            lassign $gate name type pins
            array set p $pins
            switch -- $type {
                inv {
                    set out [list $p(Y) [expr {!$value($p(A))}]]
                }
                nor4 {
                    set out [list $p(Y) [expr {!($value($p(A)) || $value($p(B)) || $value($p(C)) || $value($p(D)))}]]
                }
                nor2 {
                    set out [list $p(Y) [expr {!($value($p(A)) || $value($p(B)))}]]
                }
                token {
                    # Any input pulls Y down and E, D and A low pull it up; with neither, Y
                    # floats and keeps its value, which a settled E (the OR of B and C) never
                    # leaves at a fixed point.
                    if {$value($p(A)) || $value($p(B)) || $value($p(C)) || $value($p(D))} {
                        set out [list $p(Y) 0]
                    } elseif {!$value($p(E))} {
                        set out [list $p(Y) 1]
                    } else {
                        set out [list $p(Y) [expr {[info exists value($p(Y))] ? $value($p(Y)) : 0}]]
                    }
                }
                phase {
                    # a gate without PREVOFF does not wait for the previous phase
                    set previous [expr {[info exists p(PREVOFF)] ? $value($p(PREVOFF)) : 1}]
                    set off [expr {!($value($p(Q)) && $value($p(C)) && $previous)}]
                    set out [list $p(OFF) $off $p(LO) [expr {!$off}]]
                }
            }
            foreach {net bit} $out {
                if {![info exists value($net)] || $value($net) != $bit} {
                    set value($net) $bit
                    set changed 1
                }
            }
            array unset p
        }
        foreach latch $latches {
            lassign $latch name type pins
            array set p $pins
            set bit $value($p(Q))
            if {$type eq "latch_reset" && $value($p(RST))} {
                set bit 0
            } elseif {$value($p(CK))} {
                set bit $value($p(D))
            }
            if {$value($p(Q)) != $bit} {
                set value($p(Q)) $bit
                set changed 1
            }
            array unset p
        }
        if {!$changed} return
    }
    error "no settled state"
}

# Latch outputs in ring order, then synchroniser order.
proc stored {valuesName} {
    upvar 1 $valuesName value
    global latches
    set bits {}
    foreach latch $latches {
        array set p [lindex $latch 2]
        lappend bits $value($p(Q))
        array unset p
    }
    return [join $bits ""]
}

proc lo_word {valuesName} {
    upvar 1 $valuesName value
    global outputs
    set bits {}
    foreach net $outputs { lappend bits $value($net) }
    return [join $bits ""]
}

# start: nets from a word of latch outputs (ring then synchroniser), the clock phase (1 when
# CKP is high) and RSTB. Nets that no latch holds start at 0 and are set by settle.
proc start {valuesName word phase rstb} {
    upvar 1 $valuesName value
    global latches gates
    array unset value
    foreach instance [concat $gates $latches] {
        foreach {port net} [lindex $instance 2] { set value($net) 0 }
    }
    foreach latch $latches bit [split $word ""] {
        array set p [lindex $latch 2]
        set value($p(Q)) $bit
        array unset p
    }
    set value(VDD) 1
    set value(VSS) 0
    set value(RSTB) $rstb
    clock_to value $phase
}

proc clock_to {valuesName phase} {
    upvar 1 $valuesName value
    set value(CKP) $phase
    set value(CKN) [expr {!$phase}]
    settle value
}

# LEGAL CYCLE
# Reset with the ring full, release, and run until the stored state repeats. The cycle
# must be eight half periods long with exactly one phase high in each, in order 0 to 7.
set latch_count [llength $latches]
start value [string repeat 1 $latch_count] 0 0
for {set half 0} {$half < 16} {incr half} { clock_to value [expr {$half % 2}] }
set value(RSTB) 1
set seen {}
set history {}
for {set half 0} {$half < 64} {incr half} {
    clock_to value [expr {$half % 2}]
    set key "[stored value]/$value(CKP)"
    set index [lsearch -exact $seen $key]
    if {$index >= 0} break
    lappend seen $key
    lappend history [lo_word value]
}
set cycle [lrange $seen $index end]
set words [lrange $history $index end]
set legal_lo 1
set previous -1
foreach word $words {
    set high [lsearch -all [split $word ""] 1]
    if {[llength $high] != 1} { set legal_lo 0; break }
    if {$previous >= 0 && $high != ($previous + 1) % 8} { set legal_lo 0 }
    set previous $high
}
foreach key $cycle { set legal($key) 1 }
puts "legal_cycle_half_periods = [llength $cycle]"
puts "legal_cycle_one_hot_in_order = $legal_lo"
puts "legal_cycle = $words"

# recover: half periods from a start until the stored state is on the legal cycle, or -1.
proc recover {word phase} {
    global legal
    start value $word $phase 1
    for {set half 0} {$half < 128} {incr half} {
        if {[info exists legal([stored value]/$value(CKP))]} { return $half }
        clock_to value [expr {!$value(CKP)}]
    }
    return -1
}

proc summary {name results} {
    set worst 0
    set failed 0
    array set histogram {}
    foreach half $results {
        if {$half < 0} { incr failed; continue }
        if {$half > $worst} { set worst $half }
        incr histogram($half)
    }
    puts "$name.starts = [llength $results]"
    puts "$name.never_legal = $failed"
    puts "$name.worst_half_periods = $worst"
    puts "$name.worst_clock_periods = [expr {$worst / 2.0}]"
    set line {}
    foreach half [lsort -integer [array names histogram]] { lappend line "$half:$histogram($half)" }
    puts "$name.histogram_half_periods = $line"
}

# RING WITHOUT RESET
# Synchroniser at 1 (RUN high), so only the ring's own correction acts.
set ring_count [llength $ring]
set sync_ones [string repeat 1 [llength $synchroniser]]
set results {}
for {set state 0} {$state < (1 << $ring_count)} {incr state} {
    set word [string reverse [format %0${ring_count}b $state]]
    foreach phase {0 1} { lappend results [recover $word$sync_ones $phase] }
}
summary ring $results

# RING AND SYNCHRONISER WITHOUT RESET
set results {}
for {set state 0} {$state < (1 << $latch_count)} {incr state} {
    set word [string reverse [format %0${latch_count}b $state]]
    foreach phase {0 1} { lappend results [recover $word $phase] }
}
summary powerup $results

# RESET AND RELEASE
# RSTB low from every stored state in both phases until the outputs stay low, then released
# at the start of either half period. The first phase high after release must be LO0,
# followed by the legal order.
set flush_worst 0
set release_ok 1
set first_lo0 {}
for {set state 0} {$state < (1 << $latch_count)} {incr state} {
    set word [string reverse [format %0${latch_count}b $state]]
    foreach phase {0 1} {
        start value $word $phase 0
        set quiet -1
        for {set half 0} {$half < 32} {incr half} {
            if {[lo_word value] eq "00000000" && [stored value] eq [string repeat 0 $latch_count]} {
                if {$quiet < 0} { set quiet $half }
            } else {
                set quiet -1
            }
            clock_to value [expr {!$value(CKP)}]
        }
        if {$quiet < 0} { set release_ok 0; continue }
        if {$quiet > $flush_worst} { set flush_worst $quiet }
        set flushed [stored value]
        if {[info exists released($flushed)]} continue
        set released($flushed) 1
        foreach release_phase {0 1} {
            start value $flushed $release_phase 1
            set expected 0
            set first -1
            for {set half 0} {$half < 64} {incr half} {
                set high [lsearch -all [split [lo_word value] ""] 1]
                if {[llength $high] > 1} { set release_ok 0 }
                if {[llength $high] == 1} {
                    if {$high != $expected} { set release_ok 0 }
                    if {$first < 0} { set first $half }
                    set expected [expr {($expected + 1) % 8}]
                } elseif {$first >= 0} {
                    set release_ok 0
                }
                clock_to value [expr {!$value(CKP)}]
            }
            if {$first < 0} { set release_ok 0 }
            lappend first_lo0 "$release_phase:$first"
        }
    }
}
puts "reset.flush_worst_half_periods = $flush_worst"
puts "reset.release_order_ok = $release_ok"
puts "reset.first_lo0_half_periods = [lsort -unique $first_lo0]"

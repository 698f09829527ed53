source [file join [file dirname [info script]] common.tcl]

set figures {gm_i gm_q hrr3_i hrr3_q hrr5_i hrr5_q load_max}

# 5:7:5 on I: |sum of w_k e^(-j h k pi/4)| is 28.142 at h = 1 and 0.142 at h = 3 and 5.
proc weights_db {b} {
    set r [expr {sqrt(2)}]
    set first [expr {$b + 7 + 2 * 5 * $r}]
    set third [expr {abs($b + 7 - 2 * 5 * $r)}]
    return [expr {20 * log10($first / $third)}]
}

proc gm_array_schematic {} {
    if {![info exists ::gm_array]} {
        set ::gm_array [bench_on_schematic gm_array $::figures gm_s1]
    }
    return $::gm_array
}

test garray-1 {5:7:5 on the schematic rejects as the weights do, on I and on Q} -body {
    set hand [weights_db 7]
    set result {}
    foreach name {hrr3_i hrr3_q hrr5_i hrr5_q} {
        set value [dict get [gm_array_schematic] $name]
        lappend result [expr {abs($value - $hand) < 0.05 ? "ok" : "$name $value against $hand"}]
    }
    set result
} -result {ok ok ok ok}

# One unit's gm from IN is the gm bench's figure at tt (603.4 uS); the I output sums 28.142 of them.
test garray-2 {I and Q gm is 28.14 unit gm} -body {
    set hand [expr {(7 + 7 + 2 * 5 * sqrt(2)) * 603.4e-6}]
    lmap name {gm_i gm_q} {
        set value [dict get [gm_array_schematic] $name]
        expr {abs($value / $hand - 1) < 0.005 ? "ok" : "$name $value against $hand"}
    }
} -result {ok ok}

# BB0 with six units on IP: 20 log10(27.142 / 1.142) = 27.52 dB on I, Q untouched.
test garray-3 {one unit off BB0 shows on I only} -body {
    set channel [open [file join $root cells gm_s1.spice]]
    set text [read $channel]
    close $channel
    set cut [regsub {(?n)^Xbb0_ip_7 .*$} $text {}]
    set file [makeFile [string map [list gm_unit.spice [file join $root cells gm_unit.spice] \
                                        gm_bias.spice [file join $root cells gm_bias.spice]] $cut] gm_s1.spice]
    set values [bench_on_schematic gm_array {hrr3_i hrr3_q} {} 900 [list $file]]
    removeFile gm_s1.spice
    list [expr {abs([dict get $values hrr3_i] - [weights_db 6]) < 0.1 ? "ok" : [dict get $values hrr3_i]}] \
         [expr {abs([dict get $values hrr3_q] - [weights_db 7]) < 0.1 ? "ok" : [dict get $values hrr3_q]}]
} -result {ok ok}

cleanupTests

source [file join [file dirname [info script]] common.tcl]
pip::use_kit sky130

# BENCH ON THE SCHEMATIC
proc schematic_run {bench names} {
    return [bench_on_schematic $bench $names {mixcore_s1 mixcore_s5}]
}

proc rf_max_250_schematic {} {
    if {![info exists ::rf_max_250]} {
        set ::rf_max_250 [schematic_run rf_max_250 {s11_re s11_im gain_db}]
    }
    return $::rf_max_250
}

# LTI MODEL
# The LTI model of "Scalable RF Receivers for Large Antenna Arrays", figure 3.2 and
# equations 3.1 and 3.5: Rp in parallel with Rsw + (gamma Z_B || R_sh), R_sh = 19.8 (Ra + Rsw),
# Z_B the BB capacitance at the baseband offset. The BB voltage is the model's voltage
# behind Rsw divided by sinc(pi/8). Complex values are {re im} pairs.
proc c+ {a b} { list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}] }
proc c- {a b} { list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}] }
proc c* {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}
proc c/ {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]
}
proc cabs {a} { expr {hypot([lindex $a 0], [lindex $a 1])} }
proc parallel {a b} { c/ [c* $a $b] [c+ $a $b] }

proc figure_3_2 {rsw rp cb offset} {
    set ra 50.0
    set pi [expr {acos(-1)}]
    set sinc [expr {sin($pi / 8) / ($pi / 8)}]
    set gamma [expr {$sinc * $sinc / 8}]
    set rsh [expr {19.8 * ($ra + $rsw)}]
    set zb [list 0 [expr {-1.0 / (2 * $pi * $offset * $cb)}]]
    set zx [parallel [c* [list $gamma 0] $zb] [list $rsh 0]]
    set zmixer [c+ [list $rsw 0] $zx]
    set zin [parallel [list $rp 0] $zmixer]
    set s11 [c/ [c- $zin [list $ra 0]] [c+ $zin [list $ra 0]]]
    set vrf [c/ $zin [c+ $zin [list $ra 0]]]
    set vbb [c/ [c* $vrf [c/ $zx $zmixer]] [list $sinc 0]]
    return [dict create s11 $s11 gain_db [expr {20 * log10([cabs $vbb])}]]
}

# The BB node: three 30 by 30 um MIM units from the kit's coefficients, as in cbb-1, and
# the Gm load that rf_max states.
proc bb_capacitance {} {
    set channel [open [file join $::root benches rf_max_250.sp]]
    set text [read $channel]
    close $channel
    if {![regexp {(?n)^\.param cgm_unit = (\d+)f$} $text -> unit]
        || ![regexp {(?n)^\.param cgm = \{(\d+)\*(\d+)\*cgm_unit\}$} $text -> units weights]} {
        error "no Gm load in rf_max_250.sp"
    }
    expr {3 * (2.00 * 30 * 30 + 0.19 * 4 * 30) * 1e-15 + $units * $weights * $unit * 1e-15}
}

proc rf_max_250_hand {{rp_scale 1}} {
    if {![info exists ::rp_rsw]} {
        set ::rp_rsw [list [dict get [schematic_run rp_dc rp_ohm] rp_ohm] [rsw_at_tt 5]]
    }
    lassign $::rp_rsw rp rsw
    figure_3_2 $rsw [expr {$rp_scale * $rp}] [bb_capacitance] 12.5e6
}

# Tolerances: 0.02 on the complex reflection and 0.3 dB on the gain.
proc rf_distance {simulated hand} {
    set s11 [list [dict get $simulated s11_re] [dict get $simulated s11_im]]
    list [cabs [c- $s11 [dict get $hand s11]]] [expr {abs([dict get $simulated gain_db] - [dict get $hand gain_db])}]
}

test rf-1 {rf_max_250 on the schematic at tt agrees with the LTI model of figure 3.2} -body {
    lassign [rf_distance [rf_max_250_schematic] [rf_max_250_hand]] s11 gain
    expr {$s11 < 0.02 && $gain < 0.3 ? "ok" : "off by $s11 in S11 and $gain dB in gain"}
} -result ok

test rf-2 {the tolerances of rf-1 reject Rp halved, Rp doubled, a swapped reflection and a gain off by 2} -body {
    set simulated [rf_max_250_schematic]
    set hand [rf_max_250_hand]
    set swapped [dict replace $hand s11 [c* {-1 0} [dict get $hand s11]]]
    set doubled [dict replace $hand gain_db [expr {[dict get $hand gain_db] + 20 * log10(2)}]]
    set misses {}
    foreach {name model index tolerance} [list \
            "Rp halved" [rf_max_250_hand 0.5] 0 0.02 \
            "Rp doubled" [rf_max_250_hand 2] 0 0.02 \
            "reflection swapped" $swapped 0 0.02 \
            "gain doubled" $doubled 1 0.3] {
        set distance [lindex [rf_distance $simulated $model] $index]
        if {$distance <= $tolerance} {
            lappend misses "$name is only $distance away"
        }
    }
    return $misses
} -result {}

test rf-3 {a run that prints no figure is an error, not a value} -body {
    set deck [makeFile "no figure\nv1 a 0 1\nr1 a 0 1k\n.control\nop\n.endc\n.end\n" silent.sp]
    set code [catch {ngspice_figures $deck {s11_re}} message]
    removeFile silent.sp
    list $code [string match "no s11_re in the output of *" $message]
} -result {1 1}

# BASEBAND POLE
# In the same model the BB capacitance sees gamma Z_B against (Rsw + Ra || Rp) || R_sh, so
# the pole lies where |Z_B| equals that resistance divided by gamma.
proc pole_hand {rsw rp cb} {
    set ra 50.0
    set pi [expr {acos(-1)}]
    set sinc [expr {sin($pi / 8) / ($pi / 8)}]
    set gamma [expr {$sinc * $sinc / 8}]
    set rsh [expr {19.8 * ($ra + $rsw)}]
    set rsource [expr {$rsw + $ra * $rp / ($ra + $rp)}]
    set r [expr {$rsource * $rsh / ($rsource + $rsh)}]
    expr {$gamma / (2 * $pi * $r * $cb)}
}

test pole-1 {the baseband pole of both cores on the schematic at tt lies within 15 % of the LTI model} -body {
    set simulated [schematic_run probes/bb_pole {pole_s5_mhz pole_s1_mhz}]
    rf_max_250_hand
    lassign $::rp_rsw rp rsw5
    set rsw1 [rsw_at_tt 1]
    # bb_pole loads the largest core as rf_max does and the smallest with half of it
    set cgm [expr {[bb_capacitance] - 3 * (2.00 * 30 * 30 + 0.19 * 4 * 30) * 1e-15}]
    set cbb [expr {[bb_capacitance] - $cgm}]
    set misses {}
    foreach {name rsw cb} [list s5 $rsw5 [expr {$cbb + $cgm}] s1 $rsw1 [expr {$cbb + $cgm / 2}]] {
        set hand [expr {[pole_hand $rsw $rp $cb] / 1e6}]
        set measured [dict get $simulated pole_${name}_mhz]
        if {abs($measured / $hand - 1) > 0.15} {
            lappend misses "$name: $measured MHz against $hand MHz"
        }
    }
    return $misses
} -result {}

cleanupTests

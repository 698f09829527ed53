# MEASURED FIGURES FROM STDIN
while {[gets stdin line] >= 0} {
    if {[regexp {^(\S+) = (\S+)$} $line -> name value]} {
        set figure($name) $value
    }
}

proc report {name value} {
    puts [format "%s = %.4g" $name $value]
}

# NOISE AND POWER CONSTANTS
set source_ohms 50.0
set kelvin 358.0
set factor_target [expr {10**(10.0/10)}]
set fgm_reference 1.20
set gm_power_reference {15 7.6 25 12.6}
set lo_power_reference 1.8
set lo_width_reference 15.0
set power_limit 12.0

# Noise factor left for Gm at ss_hot, NF 10 dB, 290 K source
proc fgm_left {rsw rp} {
    global source_ohms kelvin factor_target
    set ra $source_ohms
    set switch_term [expr {$rsw*($ra + $rp)**2/($ra*$rp**2)}]
    set available [expr {($factor_target - 1)*290/$kelvin}]
    return [list [expr {$available - $ra/$rp - $switch_term}] $switch_term $available]
}

proc gm_power {fgm gm_reference} {
    global fgm_reference
    return [expr {$gm_reference*$fgm_reference/$fgm}]
}

# REVIEW PREMISES
report review_fgm_15um [lindex [fgm_left 81 62] 0]
report review_fgm_30um [lindex [fgm_left 40.5 62] 0]

# RP OVER CORNERS
set rp_tt $figure(rp_tt)
report rp_rise_ss_hot_pct [expr {100*($figure(rp_ss_hot)/$rp_tt - 1)}]
report rp_change_ff_cold_pct [expr {100*($figure(rp_ff_cold)/$rp_tt - 1)}]

# NF AT SS_HOT, POWER AT FF_COLD
report available_ss_hot [expr {($factor_target - 1)*290/$kelvin}]
foreach width {15 30} {
    set rsw $figure(rsw_${width}um_ss_hot)
    lassign [fgm_left $rsw $figure(rp_ss_hot)] fgm switch_term
    set factor_before_gm [expr {1 + $kelvin/290*($source_ohms/$figure(rp_ss_hot) + $switch_term)}]
    report switch_term_${width}um $switch_term
    report nf_before_gm_${width}um_db [expr {10*log10($factor_before_gm)}]
    report fgm_left_${width}um $fgm
    set lo_power [expr {$lo_power_reference*$width/$lo_width_reference}]
    report lo_power_${width}um_mw $lo_power
    foreach {gm_mS reference} $gm_power_reference {
        if {$fgm <= 0} {
            report closes_${width}um_k$gm_mS 0
            continue
        }
        set gm [gm_power $fgm $reference]
        report gm_power_${width}um_k${gm_mS}_mw $gm
        set total [expr {$gm + $lo_power}]
        report total_${width}um_k${gm_mS}_mw $total
        report closes_${width}um_k$gm_mS [expr {$total <= $power_limit}]
    }
}

# SWITCH GATE SHARE OF THE LO POWER AT FF_COLD, 400 MHZ
foreach width {15 30} {
    set charge [expr {1e-15*$figure(gate_charge_${width}um_fc_ff_cold)}]
    report switch_gate_power_${width}um_mw [expr {1e3*8*$charge*1.98*400e6}]
}

# S11 FROM THE IDEAL MIXER FORMULA
# Rin = Rsw + 19.8 (Ra + Rsw). Rp is rematched at tt for each width and
# follows the measured poly corner ratio elsewhere.
set shunt_factor 19.8
set fault_limit [expr {$source_ohms*(1 - 10**(-0.5))/(1 + 10**(-0.5))}]
report fault_limit_ohms $fault_limit

proc parallel {a b} { expr {$a*$b/($a + $b)} }
proc s11_db {z} {
    global source_ohms
    expr {20*log10(abs(($z - $source_ohms)/($z + $source_ohms)))}
}

foreach width {15 30} {
    foreach corner {tt ss_hot ff_cold} {
        set rsw $figure(rsw_${width}um_$corner)
        set rin($corner) [expr {$rsw + $shunt_factor*($source_ohms + $rsw)}]
    }
    set rp_match [expr {$source_ohms*$rin(tt)/($rin(tt) - $source_ohms)}]
    report rin_formula_${width}um_tt $rin(tt)
    report rp_match_formula_${width}um $rp_match
    foreach corner {tt ss_hot ff_cold} {
        foreach {label rp_design} [list built $rp_tt matched $rp_match] {
            set rp [expr {$rp_design*$figure(rp_$corner)/$rp_tt}]
            if {$label ne "matched" || $corner ne "tt"} {
                report s11_formula_${width}um_${label}_$corner [s11_db [parallel $rp $rin($corner)]]
            }
            report s11_formula_${width}um_${label}_halved_$corner [s11_db [parallel [expr {$rp/2}] $rin($corner)]]
        }
    }

    # Largest tt value of Rp whose halving still fails S11 at ff_cold
    set ratio [expr {$figure(rp_ff_cold)/$rp_tt}]
    report rp_fault_ceiling_formula_${width}um [expr {2/($ratio*(1/$fault_limit - 1/$rin(ff_cold)))}]
}

# MIXER ADMITTANCE FROM THE TRANSIENT PROBE, AS R PARALLEL C
foreach key [lsort [array names figure zin_real_*_fault0_*]] {
    regexp {^zin_real_s(\d+)_fault0_(tt|ss_hot|ff_cold)_(\S+)$} $key -> fingers corner offset
    set re $figure($key)
    set im $figure(zin_imag_s${fingers}_fault0_${corner}_$offset)
    set zsquared [expr {$re**2 + $im**2}]
    set g [expr {$re/$zsquared - 1/$figure(rp_$corner)}]
    set b [expr {-$im/$zsquared}]
    set frequency [expr {400e6 + [string map {meg e6} $offset]}]
    set width [expr {3*$fingers}]
    report rmixer_parallel_${width}um_${corner}_$offset [expr {1/$g}]
    report cmixer_parallel_${width}um_${corner}_${offset}_ff [expr {1e15*$b/(2*acos(-1)*$frequency)}]
}

set pi [expr {acos(-1)}]
set duty [expr {1/8.0}]
set kelvin 358.0
set source_ohms 50.0

proc power {k} {
    global pi duty
    if {$k == 0} { return [expr {$duty**2}] }
    return [expr {(sin($pi*$k*$duty)/($pi*$k))**2}]
}

proc normal_cdf {x} {
    global pi
    set lower -12.0
    set steps 20000
    set h [expr {($x - $lower)/$steps}]
    set sum 0.0
    for {set n 0} {$n <= $steps} {incr n} {
        set t [expr {$lower + $n*$h}]
        set weight [expr {($n == 0 || $n == $steps) ? 1 : (($n % 2) ? 4 : 2)}]
        set sum [expr {$sum + $weight*exp(-$t*$t/2)}]
    }
    return [expr {$sum*$h/3/sqrt(2*$pi)}]
}

# HARMONIC SHARE OF ONE GATED SWITCH
set total $duty
puts [format "total_power = %.5f" $total]
foreach top {9 19} {
    set with_dc [power 0]
    for {set k 1} {$k <= $top} {incr k} {
        set with_dc [expr {$with_dc + 2*[power $k]}]
    }
    set without_dc [expr {$with_dc - [power 0]}]
    puts [format "power_k0_to_%d = %.5f" $top $with_dc]
    puts [format "missing_k0_to_%d_pct = %.2f" $top [expr {100*(1 - $with_dc/$total)}]]
    puts [format "power_k1_to_%d = %.5f" $top $without_dc]
    puts [format "missing_k1_to_%d_pct = %.2f" $top [expr {100*(1 - $without_dc/$total)}]]
    set share(with_dc_$top) [expr {$with_dc/$total}]
    set share(without_dc_$top) [expr {$without_dc/$total}]
}

# ERROR IN F AND NF AT SS_HOT, TRUE NF 10 DB
# Switch terms: the plan's Rsw 81 and Rp 62, and the rsw.sh figures for 15 um.
set true_factor 10.0
foreach {label rsw rp} {plan 81 62 measured 74.73 62.96} {
    set switch_term($label) [expr {$rsw*($source_ohms + $rp)**2/($source_ohms*$rp**2)}]
    puts [format "switch_term_%s = %.3f" $label $switch_term($label)]
    foreach case {with_dc_9 without_dc_9} {
        set factor_error [expr {$kelvin/290*$switch_term($label)*(1 - $share($case))}]
        set read_factor [expr {$true_factor - $factor_error}]
        puts [format "factor_low_%s_%s = %.3f" $label $case $factor_error]
        puts [format "nf_low_%s_%s_db = %.3f" $label $case [expr {10*log10($true_factor/$read_factor)}]]
    }
}

# CHANCE OF READING 10 DB OR LESS WHEN THE TRUE NF IS 10.5 DB
set sigma_db 0.5
set true_db 10.5
puts [format "probability_read_pass = %.4f" [normal_cdf [expr {(10.0 - $true_db)/$sigma_db}]]]
foreach case {with_dc_9 without_dc_9} {
    set factor [expr {10**($true_db/10)}]
    set factor_error [expr {$kelvin/290*$switch_term(plan)*(1 - $share($case))}]
    set read_db [expr {10*log10($factor - $factor_error)}]
    puts [format "tone_read_%s_db = %.3f" $case $read_db]
    puts [format "probability_read_pass_tone_%s = %.4f" $case [normal_cdf [expr {(10.0 - $read_db)/$sigma_db}]]]
}

set pi [expr {acos(-1)}]
set lo_hertz 400e6
set samples 10000
set limit_db 30.0
set row_samples 40
set row_share 0.9

# WEIGHTS A:B:A = 5:7:5, Q IS I DELAYED BY TWO PHASES
set a 5.0
set b 7.0
set weights(i) [list $b $a 0 -$a -$b -$a 0 $a]
set weights(q) [concat [lrange $weights(i) 6 7] [lrange $weights(i) 0 5]]

proc gauss {} {
    global pi
    set u [expr {1.0 - rand()}]
    set v [expr {rand()}]
    return [expr {sqrt(-2*log($u))*cos(2*$pi*$v)}]
}

# Fourier coefficient at harmonic h of the weighted sum of windows,
# edge times in periods.
proc coefficient {rises falls output h} {
    global pi weights
    set re 0.0
    set im 0.0
    foreach rise $rises fall $falls weight $weights($output) {
        set x [expr {2*$pi*$h}]
        set a [expr {cos($x*$rise) - cos($x*$fall)}]
        set b [expr {sin($x*$rise) - sin($x*$fall)}]
        set re [expr {$re - $weight*$b/$x}]
        set im [expr {$im - $weight*$a/$x}]
    }
    return [expr {hypot($re, $im)}]
}

proc rejection {rises falls} {
    set result {}
    foreach output {i q} {
        set fundamental [coefficient $rises $falls $output 1]
        foreach h {3 5} {
            dict set result $output$h [expr {20*log10($fundamental/[coefficient $rises $falls $output $h])}]
        }
    }
    return $result
}

proc binomial_tail {n p k} {
    set total 0.0
    for {set m $k} {$m <= $n} {incr m} {
        set ways 1.0
        for {set r 0} {$r < $m} {incr r} {
            set ways [expr {$ways*($n - $r)/($r + 1)}]
        }
        set total [expr {$total + $ways*$p**$m*(1 - $p)**($n - $m)}]
    }
    return $total
}

# IDEAL EDGES
set ideal_rises {}
set ideal_falls {}
for {set k 0} {$k < 8} {incr k} {
    lappend ideal_rises [expr {$k/8.0}]
    lappend ideal_falls [expr {($k + 1)/8.0}]
}
set ideal [rejection $ideal_rises $ideal_falls]
foreach output {i q} {
    foreach h {3 5} {
        puts [format "hrr%d_%s_zero_skew_db = %.2f" $h $output [dict get $ideal $output$h]]
    }
}
foreach h {3 5} {
    set ch [expr {sin($h*$pi/8)/$h}]
    set c1 [expr {sin($pi/8)}]
    set formula [expr {20*log10(($b + $a*sqrt(2))/abs($b - $a*sqrt(2))*$c1/$ch)}]
    puts [format "hrr%d_formula_db = %.2f" $h $formula]
}
puts [format "review_residual_7ps = %.4f" [expr {0.5*sin(3*$pi/8)/3/sin($pi/8)*3*2*$pi*$lo_hertz*7e-12}]]

# MONTE CARLO
# edges: every rising and falling edge has its own error.
# phases: one error a phase moves both of its edges, so the width is kept.
foreach model {edges phases} {
    foreach sigma_ps {3 5 7} {
        expr {srand(8191)}
        set sigma [expr {$sigma_ps*1e-12*$lo_hertz}]
        set passed 0
        set failed_i3 0
        set residual_sum 0.0
        for {set n 0} {$n < $samples} {incr n} {
            set rises {}
            set falls {}
            foreach rise $ideal_rises fall $ideal_falls {
                if {$model eq "edges"} {
                    lappend rises [expr {$rise + $sigma*[gauss]}]
                    lappend falls [expr {$fall + $sigma*[gauss]}]
                } else {
                    set shift [expr {$sigma*[gauss]}]
                    lappend rises [expr {$rise + $shift}]
                    lappend falls [expr {$fall + $shift}]
                }
            }
            set result [rejection $rises $falls]
            set worst [tcl::mathfunc::min {*}[dict values $result]]
            if {$worst >= $limit_db} { incr passed }
            if {[dict get $result i3] < $limit_db} { incr failed_i3 }
            set residual_sum [expr {$residual_sum + 10**(-[dict get $result i3]/10)}]
        }
        set share [expr {double($passed)/$samples}]
        set tag ${model}_${sigma_ps}ps
        puts [format "yield_%s = %.4f" $tag $share]
        puts [format "fail_hrr3_i_%s = %.4f" $tag [expr {double($failed_i3)/$samples}]]
        puts [format "rms_residual3_i_%s = %.4f" $tag [expr {sqrt($residual_sum/$samples)}]]
        set needed [expr {int(ceil($row_share*$row_samples))}]
        puts [format "row_pass_probability_%s = %.4f" $tag [binomial_tail $row_samples $share $needed]]
    }
}

proc fail {message} {
    puts stderr "divider_measure: $message"
    exit 1
}

proc read_lines {path} {
    if {[catch {open $path} channel]} {
        fail "no $path"
    }
    set lines [split [string trim [read $channel]] \n]
    close $channel
    return $lines
}

# WINDOW AND THRESHOLD
proc read_window {path} {
    set window {}
    foreach line [read_lines $path] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            dict set window $name $value
        }
    }
    foreach name {period vswitch settle periods weight_a weight_b} {
        if {![dict exists $window $name] || ![string is double -strict [dict get $window $name]]} {
            fail "no $name in $path"
        }
    }
    if {[dict get $window period] <= 0 || [dict get $window periods] < 1} {
        fail "the window in $path is empty"
    }
    dict set window periods [expr {int(round([dict get $window periods]))}]
    return $window
}

# WAVEFORMS
# wrdata with wr_singlescale and wr_vecnames: a header of names, then time and one column a net.
proc read_waves {path} {
    set lines [read_lines $path]
    set header [string tolower [lindex $lines 0]]
    set columns {}
    for {set k 0} {$k < 8} {incr k} {
        set column [lsearch -exact $header "v(lo$k)"]
        if {$column < 1} {
            fail "no v(lo$k) in $path"
        }
        lappend columns $column
    }
    set times {}
    set waves [lrepeat 8 {}]
    foreach line [lrange $lines 1 end] {
        if {[llength $line] != [llength $header]} {
            fail "a short row in $path"
        }
        foreach value $line {
            if {![string is double -strict $value]} {
                fail "$value in $path is not a number"
            }
        }
        lappend times [lindex $line 0]
        for {set k 0} {$k < 8} {incr k} {
            lset waves $k end+1 [lindex $line [lindex $columns $k]]
        }
    }
    if {[llength $times] < 2} {
        fail "no waveform in $path"
    }
    return [list $times $waves]
}

# CROSSINGS
# The times at which a net passes the threshold, each interpolated linearly between the two
# points around it. A point exactly at the threshold counts as high.
proc crossings {times values threshold} {
    set rises {}
    set falls {}
    set previous_time [lindex $times 0]
    set previous [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        set was_high [expr {$previous >= $threshold}]
        set is_high [expr {$value >= $threshold}]
        if {$was_high != $is_high} {
            set crossing [expr {$previous_time + ($threshold - $previous) * ($time - $previous_time) / ($value - $previous)}]
            if {$is_high} {
                lappend rises $crossing
            } else {
                lappend falls $crossing
            }
        }
        set previous_time $time
        set previous $value
    }
    return [list $rises $falls]
}

# Intervals in which a net is above the threshold, from its crossings and its first level.
proc high_intervals {rises falls high_at_start first last} {
    set edges {}
    foreach time $rises {
        lappend edges [list $time 1]
    }
    foreach time $falls {
        lappend edges [list $time 0]
    }
    set intervals {}
    set start [expr {$high_at_start ? $first : ""}]
    foreach edge [lsort -real -index 0 $edges] {
        lassign $edge time rising
        if {$rising} {
            set start $time
        } elseif {$start ne ""} {
            lappend intervals [list $start $time]
            set start ""
        }
    }
    if {$start ne ""} {
        lappend intervals [list $start $last]
    }
    return $intervals
}

proc within {times start stop} {
    set inside {}
    foreach time $times {
        if {$time >= $start && $time < $stop} {
            lappend inside $time
        }
    }
    return $inside
}

# The first fall of a net after a given time.
proc following_fall {falls time} {
    foreach fall $falls {
        if {$fall > $time} {
            return $fall
        }
    }
    return ""
}

# HRR3 and HRR5 in dB that rectangular pulses allow, each phase k rising at rise k and as wide
# as width k, with the weights a:b:a on I and the same rotated by two phases on Q; the worse.
proc pulse_rejection {rises widths period a b} {
    set pi [expr {acos(-1)}]
    set weights_i [list $b $a 0 [expr {-$a}] [expr {-$b}] [expr {-$a}] 0 $a]
    set weights_q [concat [lrange $weights_i 6 7] [lrange $weights_i 0 5]]
    set worst ""
    foreach weights [list $weights_i $weights_q] {
        foreach h {1 3 5} {
            set re 0.0
            set im 0.0
            foreach weight $weights rise $rises width $widths {
                # (exp(-j x1) - exp(-j x2)) / (j 2 pi h), as real and imaginary parts
                set x1 [expr {2 * $pi * $h * $rise / $period}]
                set x2 [expr {2 * $pi * $h * ($rise + $width) / $period}]
                set dre [expr {cos($x1) - cos($x2)}]
                set dim [expr {sin($x2) - sin($x1)}]
                set re [expr {$re + $weight * $dim / (2 * $pi * $h)}]
                set im [expr {$im - $weight * $dre / (2 * $pi * $h)}]
            }
            set size($h) [expr {hypot($re, $im)}]
        }
        foreach h {3 5} {
            if {$size($h) == 0} continue
            set db [expr {20 * log10($size(1) / $size($h))}]
            if {$worst eq "" || $db < $worst} {
                set worst $db
            }
        }
    }
    return $worst
}

# The fall that ends the latest pulse of a net to rise at or before a given time.
proc preceding_fall {rises falls time} {
    set rise ""
    foreach candidate $rises {
        if {$candidate > $time} {
            break
        }
        set rise $candidate
    }
    if {$rise eq ""} {
        return ""
    }
    foreach fall $falls {
        if {$fall > $rise} {
            return $fall
        }
    }
    return ""
}

proc measure {folder name} {
    set window [read_window [file join $folder $name.window]]
    lassign [read_waves [file join $folder $name.wave]] times waves
    set period [dict get $window period]
    set periods [dict get $window periods]
    set threshold [dict get $window vswitch]
    set first [lindex $times 0]
    set last [lindex $times end]

    for {set k 0} {$k < 8} {incr k} {
        set values [lindex $waves $k]
        lassign [crossings $times $values $threshold] rises($k) falls($k)
        set intervals($k) [high_intervals $rises($k) $falls($k) [expr {[lindex $values 0] >= $threshold}] $first $last]
    }

    # Window: whole LO periods from a sixteenth of a period ahead of the first LO0 rise after
    # the settling time. Its ends then lie half a slot from every nominal rising edge, so a
    # numerical shift of an edge cannot move it in or out of the window.
    set anchor ""
    foreach time $rises(0) {
        if {$time >= [dict get $window settle]} {
            set anchor $time
            break
        }
    }
    if {$anchor eq ""} {
        fail [format "lo0 does not rise above %g V after %g s" $threshold [dict get $window settle]]
    }
    set start [expr {$anchor - $period / 16.0}]
    set stop [expr {$start + $periods * $period}]
    if {$stop > $last} {
        fail [format "the run ends at %g s, before the window ends at %g s" $last $stop]
    }
    for {set k 0} {$k < 8} {incr k} {
        set window_rises($k) [within $rises($k) $start $stop]
        if {[llength $window_rises($k)] == 0 || [llength [within $falls($k) $start $stop]] == 0} {
            fail [format "lo%d does not cross %g V both ways in the window" $k $threshold]
        }
    }

    # Order: every rising edge in the window, each followed by that of the next phase
    set sequence {}
    for {set k 0} {$k < 8} {incr k} {
        foreach time $window_rises($k) {
            lappend sequence [list $time $k]
        }
    }
    set sequence [lsort -real -index 0 $sequence]
    set order_ok [expr {[llength $sequence] == 8 * $periods}]
    foreach this [lrange $sequence 0 end-1] next [lrange $sequence 1 end] {
        if {[lindex $next 1] != ([lindex $this 1] + 1) % 8} {
            set order_ok 0
        }
    }

    # Overlap of adjacent phases above the threshold
    set overlap 0
    for {set k 0} {$k < 8} {incr k} {
        set next [expr {($k + 1) % 8}]
        foreach a $intervals($k) {
            foreach b $intervals($next) {
                set from [expr {max([lindex $a 0], [lindex $b 0], $start)}]
                set to [expr {min([lindex $a 1], [lindex $b 1], $stop)}]
                if {$from < $to} {
                    set overlap 1
                }
            }
        }
    }
    set phases_ok [expr {$order_ok && !$overlap}]

    # Gap from the fall of phase k to each rise of phase k+1 in the window
    set min_gap ""
    for {set k 0} {$k < 8} {incr k} {
        set next [expr {($k + 1) % 8}]
        foreach rise $window_rises($next) {
            set fall [preceding_fall $rises($k) $falls($k) $rise]
            if {$fall eq ""} {
                fail [format "no pulse of lo%d ends before the rise of lo%d at %g s" $k $next $rise]
            }
            set gap [expr {$rise - $fall}]
            if {$min_gap eq "" || $gap < $min_gap} {
                set min_gap $gap
            }
        }
    }

    # Skew: each phase's mean rising edge against k T/8 after LO0's first rise, folded into
    # one period. The spread max minus min is the same after any common offset is removed.
    set errors {}
    for {set k 0} {$k < 8} {incr k} {
        set sum 0.0
        foreach time $window_rises($k) {
            set offset [expr {$time - $anchor - $k * $period / 8.0}]
            set sum [expr {$sum + $offset - $period * round($offset / $period)}]
        }
        lappend errors [expr {$sum / [llength $window_rises($k)]}]
    }
    set skew [expr {[tcl::mathfunc::max {*}$errors] - [tcl::mathfunc::min {*}$errors]}]

    # Edges against their places: each phase's mean rise and width over the window, its rise
    # against k T/8 after the anchor and its fall after that, each less the mean of the eight
    set places {}
    set widths {}
    for {set k 0} {$k < 8} {incr k} {
        set offset_sum 0.0
        set width_sum 0.0
        foreach time $window_rises($k) {
            set fall [following_fall $falls($k) $time]
            if {$fall eq ""} {
                fail [format "lo%d does not fall after its rise at %g s" $k $time]
            }
            set offset [expr {$time - $anchor - $k * $period / 8.0}]
            set offset_sum [expr {$offset_sum + $offset - $period * round($offset / $period)}]
            set width_sum [expr {$width_sum + $fall - $time}]
        }
        set count [llength $window_rises($k)]
        lappend places [expr {$k * $period / 8.0 + $offset_sum / $count}]
        lappend widths [expr {$width_sum / $count}]
    }
    set rise_errors [lmap rise $places k {0 1 2 3 4 5 6 7} {expr {$rise - $k * $period / 8.0}}]
    set fall_errors [lmap error $rise_errors width $widths {expr {$error + $width}}]
    foreach name {rise fall} {
        set list [set ${name}_errors]
        set mean [expr {[tcl::mathop::+ {*}$list] / 8.0}]
        set largest($name) [tcl::mathfunc::max {*}[lmap error $list {expr {abs($error - $mean)}}]]
    }
    set width_spread [expr {[tcl::mathfunc::max {*}$widths] - [tcl::mathfunc::min {*}$widths]}]
    set hrr_lo [pulse_rejection $places $widths $period [dict get $window weight_a] [dict get $window weight_b]]
    if {$hrr_lo eq ""} {
        fail "the measured pulses leave no harmonic to reject"
    }

    puts "phases_ok = $phases_ok"
    puts "order_ok = $order_ok"
    puts [format "min_gap_ps = %.3f" [expr {$min_gap * 1e12}]]
    puts [format "skew_ps = %.3f" [expr {$skew * 1e12}]]
    puts [format "rise_error_ps = %.3f" [expr {$largest(rise) * 1e12}]]
    puts [format "fall_error_ps = %.3f" [expr {$largest(fall) * 1e12}]]
    puts [format "width_spread_ps = %.3f" [expr {$width_spread * 1e12}]]
    puts [format "hrr_lo_db = %.3f" $hrr_lo]
}

# A deck with several runs lists them in divider.runs, one name a line; a deck with one
# run leaves divider.wave and divider.window.
if {$argc != 1} {
    fail "usage: tclsh benches/divider_measure.tcl FOLDER"
}
set folder [lindex $argv 0]
set names divider
if {[file exists [file join $folder divider.runs]]} {
    set names [read_lines [file join $folder divider.runs]]
}
foreach name $names {
    foreach kind {window wave} {
        if {![file exists [file join $folder [string trim $name].$kind]]} {
            fail "no [file join $folder [string trim $name].$kind]"
        }
    }
}
foreach name $names {
    measure $folder [string trim $name]
}

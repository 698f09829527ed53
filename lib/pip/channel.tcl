# A row of cells whose ports end on metal 4 stubs at their bottom edges, joined under the row
# by a channel of metal 3 tracks.

# Track of each net by the left-edge rule: nets in the order of their left ends take the
# first track whose last span ends at least space before them. spans maps a net to {x1 x2}.
proc pip::channel_tracks {spans space} {
    set items {}
    dict for {net span} $spans {
        lassign $span x1 x2
        if {![string is double -strict $x1] || ![string is double -strict $x2] || $x2 < $x1} {
            error "pip::channel_tracks: net $net has no span from left to right, got '$span'"
        }
        lappend items [list $net $x1 $x2]
    }
    set ends {}
    set result {}
    foreach item [lsort -real -index 1 [lsort -index 0 $items]] {
        lassign $item net x1 x2
        set track -1
        for {set t 0} {$t < [llength $ends]} {incr t} {
            if {[lindex $ends $t] + $space <= $x1} {
                set track $t
                break
            }
        }
        if {$track < 0} {
            set track [llength $ends]
            lappend ends $x2
        } else {
            lset ends $track $x2
        }
        dict set result $net $track
    }
    return $result
}

# Tracks of a channel: edges names up to two nets that switch against each other, the first
# on the top track and the second on the lowest signal track, next to the supplies, so that
# the other nets lie between them. Every other net takes its track by the left-edge rule.
proc pip::channel_plan {spans space edges} {
    if {[llength $edges] > 2} {
        error "pip::channel_plan: at most two edge nets, got '$edges'"
    }
    foreach net $edges {
        if {![dict exists $spans $net]} {
            error "pip::channel_plan: edge net $net has no span"
        }
    }
    if {[llength $edges] == 2 && [lindex $edges 0] eq [lindex $edges 1]} {
        error "pip::channel_plan: edge net [lindex $edges 0] is named twice"
    }
    set others [dict remove $spans {*}$edges]
    set tracks {}
    set offset [expr {[llength $edges] > 0 ? 1 : 0}]
    dict for {net track} [channel_tracks $others $space] {
        dict set tracks $net [expr {$track + $offset}]
    }
    set count [expr {[llength [lsort -unique [dict values $tracks]]] + $offset}]
    if {[llength $edges] > 0} {
        dict set tracks [lindex $edges 0] 0
    }
    if {[llength $edges] == 2} {
        dict set tracks [lindex $edges 1] $count
    }
    return $tracks
}

# Draws the row in the edit cell. items is a list of {cell instance info nets}: info is what
# the cell's drawing proc returned (ports, bottom), nets maps each port to a net of the row.
# Supplies run the whole width on wide tracks at the channel's foot; every other net takes a
# track of its own span, the edge nets as pip::channel_plan places them. Nets in pins are
# labelled on their tracks as ports, in that order. sizes gives the space between cells (gap),
# the track width, space and overhang past the outer drops (track_w, track_s, track_end), the
# top track's depth under the row (margin) and the supply track width (supply_w).
proc pip::channel_row {items sizes supplies pins {edges {}}} {
    set gap [dict get $sizes gap]
    set width [dict get $sizes track_w]
    set space [dict get $sizes track_s]
    set overhang [dict get $sizes track_end]
    set supply_w [dict get $sizes supply_w]
    set drop_half [expr {[rule wire_w] / 2.0}]

    # PLACEMENT: bottoms level at y = 0, left to right
    set x 0.0
    set drops {}
    foreach item $items {
        lassign $item cell instance info nets
        lassign [bbox $cell] cx1 cy1 cx2 cy2
        set ox [grid [expr {$x - $cx1}]]
        set oy [grid [expr {-$cy1}]]
        place $cell $instance $ox $oy
        set bottom [expr {$oy + [dict get $info bottom]}]
        dict for {port point} [dict get $info ports] {
            if {![dict exists $nets $port]} {
                error "pip::channel_row: port $port of $instance has no net"
            }
            lappend drops [list [dict get $nets $port] [expr {$ox + [lindex $point 0]}] $bottom]
        }
        set x [expr {$x + $cx2 - $cx1 + $gap}]
    }
    set right [expr {$x - $gap}]

    # TRACKS
    set spans {}
    foreach drop $drops {
        lassign $drop net dx
        if {$net in $supplies} continue
        if {[dict exists $spans $net]} {
            lassign [dict get $spans $net] x1 x2
            dict set spans $net [list [expr {min($x1, $dx)}] [expr {max($x2, $dx)}]]
        } else {
            dict set spans $net [list $dx $dx]
        }
    }
    set tracks [channel_plan $spans [expr {$space + $width + 2 * $overhang}] $edges]
    set count [expr {[llength [lsort -unique [dict values $tracks]]]}]
    set pitch [expr {$width + $space}]
    set top [expr {-[dict get $sizes margin]}]
    dict for {net track} $tracks {
        set y [grid [expr {$top - $width / 2.0 - $track * $pitch}]]
        dict set track_y $net $y
        lassign [dict get $spans $net] x1 x2
        paint m3 [expr {$x1 - $overhang}] [expr {$y - $width / 2.0}] [expr {$x2 + $overhang}] [expr {$y + $width / 2.0}]
    }
    set y [expr {$top - $count * $pitch - $space}]
    foreach net $supplies {
        set y [grid [expr {$y - $supply_w / 2.0}]]
        dict set track_y $net $y
        paint m3 0 [expr {$y - $supply_w / 2.0}] $right [expr {$y + $supply_w / 2.0}]
        set y [expr {$y - $supply_w / 2.0 - $space}]
    }

    # DROPS: each port's stub down to its track
    foreach drop $drops {
        lassign $drop net dx from
        paint m4 [expr {$dx - $drop_half}] [dict get $track_y $net] [expr {$dx + $drop_half}] $from
        via_stack m3 m4 $dx [dict get $track_y $net]
    }

    # PINS
    set index 0
    foreach net $pins {
        incr index
        set ty [dict get $track_y $net]
        set px [expr {[dict exists $spans $net] ? [lindex [dict get $spans $net] 0] - $overhang : 0}]
        label $net m3 $px [expr {$ty - 0.2}] [expr {$px + 0.4}] [expr {$ty + 0.2}] $index
    }
    return [dict create tracks $tracks track_y $track_y right $right]
}

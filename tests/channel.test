source [file join [file dirname [info script]] common.tcl]
pip::use_kit sky130

test track-1 {overlapping spans take two tracks, given in either order} {
    list [pip::channel_tracks {a {0 10} b {5 20}} 1.0] [pip::channel_tracks {b {5 20} a {0 10}} 1.0]
} {{a 0 b 1} {a 0 b 1}}

test track-2 {a span that starts exactly the space after another shares its track} {
    pip::channel_tracks {a {0 10} b {11 20}} 1.0
} {a 0 b 0}

test track-3 {a span that starts just inside the space takes another track} {
    pip::channel_tracks {a {0 10} b {10.99 20}} 1.0
} {a 0 b 1}

test track-4 {a later net fills the first free track, not the last} {
    pip::channel_tracks {a {0 10} b {2 30} c {12 14} d {15 40}} 1.0
} {a 0 b 1 c 0 d 0}

test track-5 {a span from right to left is refused} -body {
    pip::channel_tracks {a {10 0}} 1.0
} -returnCodes error -result {pip::channel_tracks: net a has no span from left to right, got '10 0'}

test track-6 {a span that is not two numbers is refused} -body {
    pip::channel_tracks {a {0 x}} 1.0
} -returnCodes error -result {pip::channel_tracks: net a has no span from left to right, got '0 x'}

test track-7 {the edge nets take the top and the lowest track, the others lie between} {
    pip::channel_plan {ck {0 100} q {5 20} r {30 40} ckb {0 100} s {10 50}} 1.0 {ck ckb}
} {q 1 s 2 r 1 ck 0 ckb 3}

test track-8 {one edge net takes the top track alone} {
    pip::channel_plan {a {0 10} b {0 10}} 1.0 {b}
} {a 1 b 0}

test track-9 {without edge nets the plan is the left-edge rule} {
    pip::channel_plan {a {0 10} b {5 20}} 1.0 {}
} {a 0 b 1}

test track-10 {an edge net without a span is refused} -body {
    pip::channel_plan {a {0 10}} 1.0 {ck}
} -returnCodes error -result {pip::channel_plan: edge net ck has no span}

test track-11 {three edge nets are refused} -body {
    pip::channel_plan {a {0 1} b {0 1} c {0 1}} 1.0 {a b c}
} -returnCodes error -result {pip::channel_plan: at most two edge nets, got 'a b c'}

test track-12 {an edge net named twice is refused} -body {
    pip::channel_plan {ck {0 100} q {5 20}} 1.0 {ck ck}
} -returnCodes error -result {pip::channel_plan: edge net ck is named twice}

cleanupTests

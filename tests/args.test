source [file join [file dirname [info script]] common.tcl]
pip::use_kit sky130

proc defaults {} {return {units 1 w 3.0 l 0.15 dummies 2 name ""}}

test args-1 {options override defaults} {
    pip::getargs p [defaults] {-units 4 -w 2.5}
} {units 4 w 2.5 l 0.15 dummies 2 name {}}

test args-2 {an option without a value is an error} -body {
    pip::getargs p [defaults] {-units}
} -returnCodes error -result {p: options come in -name value pairs, got '-units'}

test args-3 {an unknown option is an error} -body {
    pip::getargs p [defaults] {-fingers 3}
} -returnCodes error -result {p: unknown option '-fingers' (known: -units -w -l -dummies -name)}

test args-4 {a non-number is an error} -body {
    pip::getargs p [defaults] {-w 3u}
} -returnCodes error -result {p: -w must be a number, got '3u'}

test args-5 {a word option takes any word} {
    dict get [pip::getargs p [defaults] {-name sw}] name
} sw

proc check {args} {
    pip::switch_array_check [pip::getargs p [defaults] $args]
}

test switch-1 {width at the kit minimum passes the kit check but not the straps} -body {
    check -w 0.42
} -returnCodes error -result {pip::switch_array: -w 0.42 is below the width that the A and B straps need, 1.0}

test switch-2 {width just under the kit minimum} -body {
    check -w 0.415
} -returnCodes error -result {pip::switch_array: -w 0.415 is below the kit's minimum width 0.42}

test switch-3 {width at the strap minimum passes} {
    check -w 1.0
} {}

test switch-4 {length just under the kit minimum} -body {
    check -l 0.145
} -returnCodes error -result {pip::switch_array: -l 0.145 is below the kit's minimum length 0.15}

test switch-5 {zero units} -body {
    check -units 0
} -returnCodes error -result {pip::switch_array: -units must be a whole number of at least 1, got '0'}

test switch-6 {fractional units} -body {
    check -units 1.5
} -returnCodes error -result {pip::switch_array: -units must be a whole number of at least 1, got '1.5'}

test switch-7 {negative dummies} -body {
    check -dummies -1
} -returnCodes error -result {pip::switch_array: -dummies must be a whole number of at least 0, got '-1'}

test switch-8 {no dummies is allowed} {
    check -dummies 0
} {}

test ring-1 {ring type must be p or n} -body {
    pip::ring_check pip::guard_ring x 1 1
} -returnCodes error -result {pip::guard_ring: -type must be p or n, got 'x'}

test ring-2 {ring box must be positive} -body {
    pip::ring_check pip::guard_ring p 0 1
} -returnCodes error -result {pip::guard_ring: -width must be positive, got '0'}

test mixcore-1 {size must be a whole number} -body {
    lassign [run_magic {if {[catch {pip::mixcore -size 0} m]} {puts "CAUGHT $m"}}] code output
    regexp -inline {CAUGHT [^\n]*} $output
} -result {{CAUGHT pip::mixcore: -size must be a whole number of at least 1, got '0'}}

proc latch_row {size type} {
    return [lmap d [dict get [pip::lo8_latch_rows 0 $size] $type] {list [lindex $d 0] [lindex $d end]}]
}

test latch-rows-1 {the ring latch of size 3 repeats its input pair (6 um pfets) and output fet three times and keeps one keeper} {
    list [latch_row 3 n] [latch_row 3 p]
} {{{XMN1 2.5} {XMN2 2.5} {XMN1_2 2.5} {XMN2_2 2.5} {XMN1_3 2.5} {XMN2_3 2.5} {XMN5 0.45} {XMN4 0.45} {XMN3 2.5} {XMN3_2 2.5} {XMN3_3 2.5}} {{XMP1 6} {XMP2 6} {XMP1_2 6} {XMP2_2 6} {XMP1_3 6} {XMP2_3 6} {XMP5 0.5} {XMP4 0.5} {XMP3 5.5} {XMP3_2 5.5} {XMP3_3 5.5}}}

test latch-rows-2 {the ring latch of size 1 is the committed latch} {
    list [latch_row 1 n] [latch_row 1 p]
} {{{XMN1 2.5} {XMN2 2.5} {XMN5 0.45} {XMN4 0.45} {XMN3 2.5}} {{XMP1 4} {XMP2 4} {XMP5 0.5} {XMP4 0.5} {XMP3 5.5}}}

test latch-rows-3 {a size the schematic does not have is an error} -body {
    latch_row 4 n
} -returnCodes error -result {pip::lo8_latch: size must be one of 1 2 3, got '4'}

test latch-rows-4 {a garbled size is an error} -body {
    latch_row 2x n
} -returnCodes error -result {pip::lo8_latch: size must be one of 1 2 3, got '2x'}

cleanupTests

# Layout primitives of pipmixcells, drawn in Magic with the kit's device generators.

package provide pip 0.1

namespace eval pip {
    variable dir [file dirname [file normalize [info script]]]
    variable kit ""
    variable out build
}

# KIT CHOICE

proc pip::kit_of_tech {tech} {
    switch -glob -- $tech {
        sky130*       {return sky130}
        sg13g2 -
        ihp-sg13g2*   {return ihp}
    }
    error "pip: unknown kit '$tech' (known: sky130A, sg13g2)"
}

proc pip::use_kit {name} {
    variable dir
    variable kit
    if {$name ni {sky130 ihp}} {
        error "pip: unknown kit '$name' (known: sky130, ihp)"
    }
    # A fresh namespace, so that no rule or layer of the kit used before stays behind, with the
    # accessors of pip::kit_accessors, which an adapter may override.
    catch {namespace delete ::pip::k}
    namespace eval ::pip::k {
        variable extra
        array set extra {}
    }
    kit_accessors
    source [file join $dir kit_$name.tcl]
    set kit $name
    return $name
}

# Layer, generator, model and generator options from the adapter's arrays (layers, device and
# extra) and its generator namespace (library); netlist values as written unless the adapter
# says otherwise.
proc pip::kit_accessors {} {
    proc ::pip::k::layer {name} {
        variable layers
        if {![info exists layers($name)]} {
            error "pip: $::pip::kit has no layer '$name'"
        }
        return $layers($name)
    }
    proc ::pip::k::generator {name} {
        variable device
        variable library
        return ${library}::$device($name)
    }
    proc ::pip::k::model {name} {
        variable device
        return $device($name)
    }
    proc ::pip::k::generator_options {name} {
        variable extra
        if {![info exists extra($name)]} {
            return {}
        }
        return $extra($name)
    }
    proc ::pip::k::spice_value {key value} {
        return $value
    }
    proc ::pip::k::res_params {kind l} {
        return [dict create l $l]
    }
}

proc pip::kit {} {
    variable kit
    if {$kit eq ""} {
        if {[catch {magic::tech name} tech]} {
            error "pip: no kit chosen and no Magic technology loaded"
        }
        use_kit [kit_of_tech $tech]
    }
    return $kit
}

proc pip::rule {name} {
    kit
    if {![info exists ::pip::k::rule($name)]} {
        error "pip: kit $::pip::kit has no rule '$name'"
    }
    return $::pip::k::rule($name)
}

# ARGUMENTS

# Reads -name value pairs against a dict of defaults. Every value must be a number
# unless its default is a word.
proc pip::getargs {proc defaults argv} {
    if {[llength $argv] % 2} {
        error "$proc: options come in -name value pairs, got '$argv'"
    }
    set result $defaults
    foreach {key value} $argv {
        set name [string range $key 1 end]
        if {[string index $key 0] ne "-" || ![dict exists $defaults $name]} {
            error "$proc: unknown option '$key' (known: -[join [dict keys $defaults] { -}])"
        }
        set default [dict get $defaults $name]
        if {[string is double -strict $default] && ![string is double -strict $value]} {
            error "$proc: -$name must be a number, got '$value'"
        }
        dict set result $name $value
    }
    return $result
}

proc pip::need_int {proc name value min} {
    if {![string is integer -strict $value] || $value < $min} {
        error "$proc: -$name must be a whole number of at least $min, got '$value'"
    }
}

proc pip::need_min {proc name value min what} {
    if {$value < $min - 1e-9} {
        error "$proc: -$name $value is below $what $min"
    }
}

# Rounds a length in um to the kit's manufacturing grid.
proc pip::grid {value} {
    set step [rule grid]
    return [format %.3f [expr {round($value / $step) * $step}]]
}

# NETLISTS

# Writes one subcircuit. Devices are lists: name, nets, model, and a dict of parameters.
proc pip::spice_text {name ports devices} {
    set lines [list "* $name, written by pip from the parameters that drew its layout" \
                   ".subckt $name [join $ports]"]
    foreach device $devices {
        lassign $device instance nets model params
        set line "$instance [join $nets] $model"
        dict for {key value} $params {append line " $key=[k::spice_value $key $value]"}
        lappend lines $line
    }
    lappend lines ".ends $name" ""
    return [join $lines \n]
}

proc pip::spice_write {file name ports devices} {
    file mkdir [file dirname $file]
    set channel [open $file w]
    puts -nonewline $channel [spice_text $name $ports $devices]
    close $channel
    return $file
}

proc pip::outdir {} {
    variable out
    return [file join $out [kit]]
}

# DRAWING IN MAGIC

proc pip::um {value} {
    return "[format %.4f $value]um"
}

proc pip::box {x1 y1 x2 y2} {
    magic::box values [um $x1] [um $y1] [um $x2] [um $y2]
}

# A layer that the kit does not have (SG13G2's mcon) is not drawn.
proc pip::paint {layer x1 y1 x2 y2} {
    set type [k::layer $layer]
    if {$type eq ""} return
    box $x1 $y1 $x2 $y2
    magic::paint $type
}

proc pip::label {text layer x1 y1 x2 y2 {port ""}} {
    box $x1 $y1 $x2 $y2
    magic::label $text c [k::layer $layer]
    if {$port ne ""} {
        magic::select area label
        magic::port make $port
        magic::select clear
    }
}

# Starts a new, empty top cell and makes it the edit cell.
proc pip::new_cell {name} {
    magic::load $name -silent
    magic::select top cell
    magic::select area
    magic::delete
    magic::select clear
    magic::property FIXED_BBOX {}
    return $name
}

# Makes an existing cell the edit cell again.
proc pip::load_cell {name} {
    magic::load $name
}

# Places an instance of a cell with its origin at (x, y), turned by Magic's orientation
# (v mirrors y) if one is given.
proc pip::place {cell instance x y {orient ""}} {
    magic::box values [um $x] [um $y] [um $x] [um $y]
    set inst [magic::getcell $cell {*}$orient child 0 0 parent [um $x] [um $y]]
    magic::select cell $inst
    magic::identify $instance
    magic::select clear
    return $instance
}

# Calls a kit generator and returns the new cell's name.
proc pip::generate {device args} {
    return [magic::gencell_makecell $device {*}$args]
}

# Rectangles of a cell, by layer, in um, read back from its saved file.
proc pip::rects {cell} {
    set folder [file join [outdir] mag]
    file mkdir $folder
    set here [magic::cellname list self]
    magic::cellname filepath $cell $folder
    magic::load $cell
    magic::save
    magic::load $here
    # Coordinates are in lambda unless a magscale line halves them. Magic writes the line only
    # when the cell needs it, so a generated cell may come either way.
    lassign [magic::tech lambda] lambda_num lambda_den
    set lambda [expr {[magic::cif scale out] * $lambda_den / $lambda_num}]
    set scale $lambda
    set channel [open [file join $folder $cell.mag]]
    set layer ""
    set result [dict create]
    foreach line [split [read $channel] \n] {
        if {[regexp {^magscale (\d+) (\d+)$} $line -> num den]} {
            set scale [expr {$lambda * $num / $den}]
            continue
        }
        if {[regexp {^<< (\S+) >>$} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x1 y1 x2 y2]} {
            dict lappend result $layer [list [expr {$x1 * $scale}] [expr {$y1 * $scale}] \
                                            [expr {$x2 * $scale}] [expr {$y2 * $scale}]]
        }
    }
    close $channel
    return $result
}

# Centre of a box {x1 y1 x2 y2}, and of a strap as fet_straps gives it, {x1 x2 y1 y2}
proc pip::centre {box} {
    lassign $box x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

proc pip::strap_centre {strap} {
    lassign $strap x1 x2 y1 y2
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

# Bounding box of a cell with its subcells, in um.
proc pip::bbox {cell} {
    set here [magic::cellname list self]
    magic::load $cell
    magic::select top cell
    set scale [magic::cif scale out]
    set box [lmap value [magic::box values] {grid [expr {$value * $scale}]}]
    magic::select clear
    magic::load $here
    return $box
}

# Bounding box of all drawn rectangles of a cell in um, outside the checkpaint.
proc pip::extent {rects} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    dict for {layer list} $rects {
        if {$layer eq "checkpaint"} continue
        foreach r $list {
            set x1 [expr {min($x1, [lindex $r 0])}]
            set y1 [expr {min($y1, [lindex $r 1])}]
            set x2 [expr {max($x2, [lindex $r 2])}]
            set y2 [expr {max($y2, [lindex $r 3])}]
        }
    }
    return [list $x1 $y1 $x2 $y2]
}

# Writes the layout (GDS and .mag) and the LEF abstract of the edit cell.
proc pip::write_views {name} {
    set folder [outdir]
    file mkdir [file join $folder gds] [file join $folder lef] [file join $folder mag]
    magic::select top cell
    magic::cellname filepath $name [file join $folder mag]
    magic::save
    magic::gds write [file join $folder gds $name.gds]
    magic::lef write [file join $folder lef $name.lef] -hide
}

# Writes a primitive's views and netlist, from the dict that its drawing proc returns.
proc pip::write_cell {info ports} {
    set name [dict get $info name]
    write_views $name
    spice_write [file join [outdir] spice $name.spice] $name $ports [dict get $info devices]
    return $info
}

# Half side of one via of a stack, and of the metal pad round it
proc pip::stack_half {cut} {
    return [expr {max([rule stack_via], [rule $cut]) / 2.0}]
}

proc pip::stack_pad {cut} {
    return [expr {[stack_half $cut] + [rule stack_enc]}]
}

# Via stack between two metals, centred on (x, y), with each metal grown round it.
proc pip::via_stack {from to x y} {
    set order {m1 m2 m3 m4 m5 m6}
    set first [lsearch $order $from]
    set last [lsearch $order $to]
    for {set i $first} {$i < $last} {incr i} {
        set cut via[expr {$i + 1}]
        set half [stack_half $cut]
        set grown [stack_pad $cut]
        paint [lindex $order $i] [expr {$x - $grown}] [expr {$y - $grown}] [expr {$x + $grown}] [expr {$y + $grown}]
        paint [lindex $order [expr {$i + 1}]] [expr {$x - $grown}] [expr {$y - $grown}] [expr {$x + $grown}] [expr {$y + $grown}]
        paint $cut [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}

# Via stack at (x, y), then a vertical run on the upper metal to y = end, wire_w wide unless
# a half width is given.
proc pip::riser {from to x y end {half ""}} {
    if {$half eq ""} {set half [expr {[rule wire_w] / 2.0}]}
    via_stack $from $to $x $y
    paint $to [expr {$x - $half}] [expr {min($y, $end)}] [expr {$x + $half}] [expr {max($y, $end)}]
}

# Via arrays between two metals over the box x1 y1 x2 y2, with each metal grown round
# it. Magic fills a large contact area with as many cuts as fit.
proc pip::via_plate {from to x1 y1 x2 y2} {
    set order {m1 m2 m3 m4 m5 m6}
    set edge [rule via_edge]
    for {set i [lsearch $order $from]} {$i < [lsearch $order $to]} {incr i} {
        foreach metal [lrange $order $i [expr {$i + 1}]] {
            paint $metal [expr {$x1 - $edge}] [expr {$y1 - $edge}] [expr {$x2 + $edge}] [expr {$y2 + $edge}]
        }
        paint via[expr {$i + 1}] $x1 $y1 $x2 $y2
    }
}

# The primitives, then the blocks drawn from them.
foreach part {guard_ring switch_array res_array unit_row cc_pair mirror channel} {
    source [file join $pip::dir $part.tcl]
}
foreach part {mixcore gm gm_bias lo8_latch lo8_gates lo8} {
    source [file join $pip::dir blocks $part.tcl]
}
unset part

package ifneeded pip 0.1 [list source [file join $dir pip.tcl]]

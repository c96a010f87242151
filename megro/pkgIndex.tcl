package ifneeded megro 0.1 [list source [file join $dir megro.tcl]]

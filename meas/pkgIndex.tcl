package ifneeded wqmeas 1.0 [list source [file join $dir wqmeas.tcl]]

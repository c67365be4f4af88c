package ifneeded iss 0.1 [list source [file join $dir iss.tcl]]

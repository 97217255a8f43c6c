package ifneeded phase 1.0 [list source [file join $dir phase.tcl]]

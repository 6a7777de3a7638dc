package ifneeded tafso 0.1 [list source [file join $dir tafso.tcl]]

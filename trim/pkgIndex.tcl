package ifneeded trimsearch 1.0 [list source [file join $dir trim.tcl]]

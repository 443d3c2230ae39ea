package ifneeded vouch 0.1 [list source [file join $dir vouch.tcl]]

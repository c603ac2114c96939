package ifneeded rocsize 0.1 [list source [file join $dir rocsize.tcl]]

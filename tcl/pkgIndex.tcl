package ifneeded udlibtk 0.1 [list source [file join $dir udlibtk.tcl]]

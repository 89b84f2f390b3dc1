package ifneeded ancor 0.1 [list source [file join $dir ancor.tcl]]

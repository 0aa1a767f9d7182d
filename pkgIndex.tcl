package ifneeded thrupad 0.1 [list source [file join $dir tcl thrupad.tcl]]

package ifneeded ankerbias 0.1 [list source [file join $dir ankerbias.tcl]]

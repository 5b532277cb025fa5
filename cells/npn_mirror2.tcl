# The 1:2 mirror of the reference design's first stage, with the reference unit at the end of the row (slot 0),
# so that the end-of-row path of npn_array goes through drc and lvs too
set cell npn_mirror2
set units 2
set reference 0
source [file join [file dirname [file normalize [info script]]] npn_mirror.tcl]

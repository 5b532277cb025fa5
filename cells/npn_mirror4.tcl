# The 1:4 mirror of the reference design's second stage
set cell npn_mirror4
set units 4
source [file join [file dirname [file normalize [info script]]] npn_mirror.tcl]

# The reference base resistor RR: eight segments identical to the base feed RF in series, 2.4 kohm, from MB to
# QR's base BR.
set cell base_resistor
set segments 8
set ends {MB BR}
source [file join [file dirname [file normalize [info script]]] feed_resistor.tcl]

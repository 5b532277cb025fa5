lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require ankerbias

# Other sizes and the tests set cell, units, reference and out before sourcing this file
if {![info exists cell]} {
    set cell npn_mirror
}
if {![info exists units]} {
    set units 8
}
if {![info exists reference]} {
    set reference ""
}

load $cell -force
set terminals [ankerbias::npn_array [list units $units reference $reference]]

# PORTS
foreach {name layer} {C metal2 B metal2 CR metal1 BR metal1 GND metal3} {
    ankerbias::pin $name $layer {*}[dict get $terminals $name]
}

ankerbias::write_cell $cell

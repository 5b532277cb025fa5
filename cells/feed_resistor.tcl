lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require ankerbias

# The base feed RF: one 300 ohm rppd segment, 2 um wide, from MB to BIAS, in a ptap ring on GND.
# base_resistor sets cell, segments and ends before sourcing this file.
if {![info exists cell]} {
    set cell feed_resistor
}
if {![info exists segments]} {
    set segments 1
}
if {![info exists ends]} {
    set ends {MB BIAS}
}

load $cell -force
set resistor [ankerbias::rppd_resistor [list segments $segments connection series w 2.0 r 300]]
puts "$cell: $segments segments of l = [dict get $resistor l] um, [format %.2f [dict get $resistor r_total]] ohm nominal"

# The ring keeps 1 um from the EXTBlock and the pads
set clearance 1.0
lassign [dict get $resistor extent] x1 y1 x2 y2
set ring [ankerbias::guard_ring [list kind ptap box [list [expr {$x1 - $clearance}] [expr {$y1 - $clearance}] \
    [expr {$x2 + $clearance}] [expr {$y2 + $clearance}]]]]

# PORTS
foreach name $ends end {end1 end2} {
    ankerbias::pin $name metal1 {*}[dict get $resistor $end]
}
ankerbias::pin GND metal1 {*}[dict get $ring sides left]

ankerbias::write_cell $cell

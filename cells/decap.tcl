lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require ankerbias

# The decoupling of the mirror bus MB: 2 x 4 cap_cmim units of 13 x 13 um, 2.04 pF, top plate on MB, bottom
# plate on GND, in a ptap ring on GND.
load decap -force
set array [ankerbias::cmim_array {rows 2 columns 4 w 13.0 l 13.0}]
puts "decap: [format %.1f [dict get $array capacitance_fF]] fF nominal"

set clearance 1.0
lassign [dict get $array extent] x1 y1 x2 y2
set ring [ankerbias::guard_ring [list kind ptap box [list [expr {$x1 - $clearance}] [expr {$y1 - $clearance}] \
    [expr {$x2 + $clearance}] [expr {$y2 + $clearance}]]]]

ankerbias::cmim_tie_bottom $array $ring

# PORTS
ankerbias::pin MB metal6 {*}[dict get $array top]
ankerbias::pin GND metal5 {*}[dict get $array bottom]

ankerbias::write_cell decap

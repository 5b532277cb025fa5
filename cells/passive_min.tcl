lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require ankerbias

# rppd_resistor and cmim_array at their least sizes, so that the sign-off run checks both generators at their
# limits and in the arrangements that the other cells leave out: two 0.5 x 0.5 um rppd segments in parallel, and
# a row of two cap_cmim units of 1.14 x 1.145 um (1.305 um2, just above MIM.f). All in one ptap ring on GND.
load passive_min -force
set resistor [ankerbias::rppd_resistor {segments 2 connection parallel w 0.5 l 0.5}]
lassign [dict get $resistor extent] - - rx2 ry2
set array [ankerbias::cmim_array [list rows 1 columns 2 w 1.14 l 1.145 origin [list [expr {$rx2 + 4.0}] 0]]]

# One ring around both, 1 um clear of each
set clearance 1.0
lassign [dict get $resistor extent] x1 y1 x2 y2
lassign [dict get $array extent] cx1 cy1 cx2 cy2
set ring [ankerbias::guard_ring [list kind ptap box [list [expr {min($x1, $cx1) - $clearance}] \
    [expr {min($y1, $cy1) - $clearance}] [expr {max($x2, $cx2) + $clearance}] [expr {max($y2, $cy2) + $clearance}]]]]

ankerbias::cmim_tie_bottom $array $ring

# PORTS
ankerbias::pin RA metal1 {*}[dict get $resistor end1]
ankerbias::pin RB metal1 {*}[dict get $resistor end2]
ankerbias::pin CT metal6 {*}[dict get $array top]
ankerbias::pin GND metal1 {*}[dict get $ring sides left]

ankerbias::write_cell passive_min

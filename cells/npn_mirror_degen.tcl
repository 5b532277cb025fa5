lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require ankerbias

# The output array of the stage bias cell as the mismatch study chose it: 200 ohm of rppd under every unit and QR,
# each output resistor bypassed by two 7 x 14 um cap_cmim halves fed at their middle, B and C on TopMetal2 at
# the row's centre. The emitters are ports, so their resistors and caps can be measured on the extracted netlist.
load npn_mirror_degen -force
set array [ankerbias::npn_array {units 8 reference 0 degeneration 200 bypass {7.0 14.0}}]
puts "npn_mirror_degen: pitch [dict get $array pitch] um, segments of l = [dict get $array resistor_l] um,\
 [format %.1f [dict get $array bypass_fF]] fF of bypass in all"
puts "npn_mirror_degen: star at x = [format %.3f [dict get $array star_x]] um, QR's far end [format %+.3f [dict get $array star_offset_mV]] mV\
 from the outputs' mean at 1 mA a unit; drops [lmap v [dict get $array return_drops_mV] {format %.3f $v}] mV"

# PORTS
foreach {name layer} [list C metal7 B metal7 CR metal1 BR metal2 GND [dict get $array ground_layer] ER metal3 EM metal1] {
    ankerbias::pin $name $layer {*}[dict get $array $name]
}
set index 0
foreach box [dict get $array emitters] {
    ankerbias::pin E$index [dict get $array emitter_layer] {*}$box
    incr index
}

# The measurements for lib/rf_parasitics.py go beside the GDS
set file [expr {[info exists ::out] ? $::out : "build/gds/npn_mirror_degen.gds"}]
set handle [open [file rootname $file].rf w]
puts $handle [join [dict get $array measurements] "\n"]
close $handle

ankerbias::write_cell npn_mirror_degen

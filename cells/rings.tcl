lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require ankerbias

# The test cell of guard_ring: a ptap ring around one npn13G2 unit, with an ntap guard ring (NWell over the ring
# only) around that, and an ntap well tie (NWell over all it encloses) around one sg13_hv_pmos. Each ring has
# its own port. The ring-presence check and its fault read this cell too.
load rings -force

# NPN
# The unit is drawn about its emitter. Its pins lie on short straps over its own terminals: C on the upper
# Metal1 bar, B on the lower one, E on the Metal2 over the emitter.
set npn [ankerbias::kit_cell $ankerbias::npn::cell $ankerbias::npn::file]
ankerbias::place $npn Q 0 0
set clearance 1.0
lassign $ankerbias::npn::unit_box ux1 uy1 ux2 uy2
set ptap [ankerbias::guard_ring [list kind ptap box [list [expr {$ux1 - $clearance}] [expr {$uy1 - $clearance}] \
    [expr {$ux2 + $clearance}] [expr {$uy2 + $clearance}]]]]
lassign [dict get $ptap outer] px1 py1 px2 py2
set guard [ankerbias::guard_ring [list kind ntap well ring box [list [expr {$px1 - $clearance}] \
    [expr {$py1 - $clearance}] [expr {$px2 + $clearance}] [expr {$py2 + $clearance}]]]]
lassign [dict get $guard outer] - - guard_right

ankerbias::rect metal1 {*}$ankerbias::npn::collector_bar
ankerbias::rect metal1 {*}$ankerbias::npn::base_bar
ankerbias::rect metal2 -0.6 -0.6 0.6 0.6

# PMOS
# One finger of w 2 um and l 1 um, source left and drain right, its gate contact above the diffusion. The
# offsets are mos_mirror's (0.40 um strips, 0.07 um contact inset, 0.20 um endcap, pad 0.25 to 0.41 um above).
# Its well stands 5 um from the guard ring's diffusion, so the PWell between the two NWells of different nets is
# 2.2 um wide (NW.b1 asks 1.8 um).
set w 2.0
set l 1.0
set strip 0.4
set x0 [expr {$guard_right + 5.0}]
set y1 0.0
set y2 [expr {$y1 + $w}]
set gx1 [expr {$x0 + $strip}]
set gx2 [expr {$gx1 + $l}]
set x3 [expr {$gx2 + $strip}]
ankerbias::rect hvpdiff $x0 $y1 $x3 $y2
ankerbias::rect poly $gx1 [expr {$y1 - 0.20}] $gx2 $y1
ankerbias::rect poly $gx1 $y2 $gx2 [expr {$y2 + 0.48}]
ankerbias::rect hvpfet $gx1 $y1 $gx2 $y2
ankerbias::rect pc [expr {$gx1 + 0.07}] [expr {$y2 + 0.25}] [expr {$gx2 - 0.07}] [expr {$y2 + 0.41}]
ankerbias::rect metal1 [expr {$gx1 + 0.02}] [expr {$y2 + 0.20}] [expr {$gx2 - 0.02}] [expr {$y2 + 0.46}]
foreach {name sx1} [list S $x0 D $gx2] {
    set centre [expr {$sx1 + $strip / 2.0}]
    ankerbias::rect hvpdc [expr {$centre - 0.08}] [expr {$y1 + 0.07}] [expr {$centre + 0.08}] [expr {$y2 - 0.07}]
    ankerbias::rect metal1 $sx1 [expr {$y1 + 0.02}] [expr {$sx1 + $strip}] [expr {$y2 - 0.02}]
    dict set pmos $name [list $sx1 [expr {$y1 + 0.02}] [expr {$sx1 + $strip}] [expr {$y2 - 0.02}]]
}
dict set pmos G [list [expr {$gx1 + 0.02}] [expr {$y2 + 0.20}] [expr {$gx2 - 0.02}] [expr {$y2 + 0.46}]]
set tie_clearance 1.2
set ntap [ankerbias::guard_ring [list kind ntap well fill box [list [expr {$x0 - $tie_clearance}] \
    [expr {$y1 - 0.20 - $tie_clearance}] [expr {$x3 + $tie_clearance}] [expr {$y2 + 0.48 + $tie_clearance}]]]]

# PORTS
foreach {name layer box} [list C metal1 $ankerbias::npn::collector_bar B metal1 $ankerbias::npn::base_bar \
        E metal2 {-0.6 -0.6 0.6 0.6} GND metal1 [dict get $ptap sides left] GUARD metal1 [dict get $guard sides left] \
        S metal1 [dict get $pmos S] D metal1 [dict get $pmos D] G metal1 [dict get $pmos G] \
        VDD metal1 [dict get $ntap sides right]] {
    ankerbias::pin $name $layer {*}$box
}

ankerbias::write_cell rings

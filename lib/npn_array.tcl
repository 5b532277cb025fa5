# UNIT GEOMETRY
# The npn13G2 PCell (Nx=1) is drawn about its emitter. Its own Activ ring ends at 3.15 um and its pSD at 3.35 um
# in x, so units at 6.7 um just touch in pSD.
namespace eval ankerbias::npn {
    variable cell npn13G2_nx1
    variable file npn13G2.gds
    variable pitch 6.7
    variable unit_box {-3.35 -3.33 3.35 3.78}
    variable collector_bar {-0.925 1.01 0.925 1.25}
    variable base_bar {-0.975 -1.26 0.975 -1.02}
}

proc ankerbias::npn_array_defaults {} {
    return {units 8 reference "" origin {0 0} degeneration "" bypass "" pitch ""}
}

proc ankerbias::npn_array_check {params} {
    set params [merge npn_array [npn_array_defaults] $params]
    set units [integer npn_array $params units 1]
    if {[dict get $params reference] eq ""} {
        dict set params reference [expr {$units / 2}]
    }
    integer npn_array $params reference 0 $units
    point npn_array $params origin
    if {[dict get $params degeneration] eq ""} {
        foreach key {bypass pitch} {
            if {[dict get $params $key] ne ""} {
                error "npn_array: $key needs degeneration"
            }
        }
        return $params
    }
    return [npn_array_rf_check $params]
}

# Draws the row with its ptap ring, the lower left corner of the ring at origin.
# Returns the boxes of C, B, CR, BR and GND (emitter bus), the ring and the unit centres.
proc ankerbias::npn_array_draw {params} {
    set units [dict get $params units]
    set reference [dict get $params reference]
    lassign [dict get $params origin] ox oy
    set pitch $npn::pitch
    set slots [expr {$units + 1}]
    set cell [kit_cell $npn::cell $npn::file]

    # Rows of the routing, in um from the emitter line. Widths keep to the kit's electromigration limits at
    # 105 C (Metal1 1 mA/um, Metal2 and Metal3 2 mA/um, 0.4 mA a via): 1 mA in each strap, the whole
    # output current in the collector bus and every emitter current in the emitter bus.
    set strap 0.6
    set collector_bus {4.4 8.4}
    set base_bus {-5.4 -4.4}
    set emitter_bus 2.5
    set reference_pad 0.6
    set reference_top 9.4
    set reference_bottom -6.4
    set ring_clearance 0.6
    set unit_clearance 1.0

    # Ring inner box, and the shift that puts its outer corner at origin
    set ring_width 1.0
    set left [expr {[lindex $npn::unit_box 0] - $unit_clearance}]
    set right [expr {($slots - 1) * $pitch + [lindex $npn::unit_box 2] + $unit_clearance}]
    set bottom [expr {$reference_bottom - $ring_clearance}]
    set top [expr {$reference_top + $ring_clearance}]
    set dx [expr {$ox - ($left - $ring_width)}]
    set dy [expr {$oy - ($bottom - $ring_width)}]

    set centres {}
    for {set slot 0} {$slot < $slots} {incr slot} {
        lappend centres [expr {$dx + $slot * $pitch}]
    }
    set y0 $dy
    set reference_x [lindex $centres $reference]
    set outputs [lreplace $centres $reference $reference]

    # Units
    set index 0
    for {set slot 0} {$slot < $slots} {incr slot} {
        if {$slot == $reference} {
            place $cell QR [lindex $centres $slot] $y0
        } else {
            place $cell Q$index [lindex $centres $slot] $y0
            incr index
        }
    }

    # Collector and base straps
    lassign $npn::collector_bar - cbar_bottom
    lassign $npn::base_bar - - - bbar_top
    foreach x $outputs {
        rect metal1 [expr {$x - $strap}] [expr {$y0 + $cbar_bottom}] [expr {$x + $strap}] [expr {$y0 + [lindex $collector_bus 1]}]
        rect via1 [expr {$x - $strap}] [expr {$y0 + [lindex $collector_bus 0]}] [expr {$x + $strap}] [expr {$y0 + [lindex $collector_bus 1]}]
        rect metal1 [expr {$x - $strap}] [expr {$y0 + [lindex $base_bus 0]}] [expr {$x + $strap}] [expr {$y0 + $bbar_top}]
        rect via1 [expr {$x - $strap}] [expr {$y0 + [lindex $base_bus 0]}] [expr {$x + $strap}] [expr {$y0 + [lindex $base_bus 1]}]
    }
    set first [expr {[lindex $outputs 0] - $strap}]
    set last [expr {[lindex $outputs end] + $strap}]
    set collector [list $first [expr {$y0 + [lindex $collector_bus 0]}] $last [expr {$y0 + [lindex $collector_bus 1]}]]
    set base [list $first [expr {$y0 + [lindex $base_bus 0]}] $last [expr {$y0 + [lindex $base_bus 1]}]]
    rect metal2 {*}$collector
    rect metal2 {*}$base

    # Reference straps pass under the output buses
    set xr1 [expr {$reference_x - $strap}]
    set xr2 [expr {$reference_x + $strap}]
    rect metal1 $xr1 [expr {$y0 + $cbar_bottom}] $xr2 [expr {$y0 + $reference_top}]
    rect metal1 $xr1 [expr {$y0 + $reference_bottom}] $xr2 [expr {$y0 + $bbar_top}]
    set reference_collector [list $xr1 [expr {$y0 + $reference_top - $reference_pad}] $xr2 [expr {$y0 + $reference_top}]]
    set reference_base [list $xr1 [expr {$y0 + $reference_bottom}] $xr2 [expr {$y0 + $reference_bottom + $reference_pad}]]

    # Emitter bus on Metal3, tied to the ring at both ends
    set ring [guard_ring [list box [list [expr {$left + $dx}] [expr {$bottom + $dy}] [expr {$right + $dx}] [expr {$top + $dy}]] \
        kind ptap width $ring_width]]
    lassign [dict get $ring sides left] - - ring_left
    lassign [dict get $ring sides right] ring_right
    set emitter [list [expr {$ring_left + 0.1}] [expr {$y0 - $emitter_bus}] [expr {$ring_right - 0.1}] [expr {$y0 + $emitter_bus}]]
    rect metal3 {*}$emitter
    foreach x $centres {
        rect via2 [expr {$x - 0.6}] [expr {$y0 - 0.5}] [expr {$x + 0.6}] [expr {$y0 + 0.5}]
    }
    foreach {tab_x1 tab_x2 stack_x1 stack_x2} [list \
            [expr {$ring_left - 0.3}] [expr {$ring_left + 0.7}] [expr {$ring_left + 0.1}] [expr {$ring_left + 0.7}] \
            [expr {$ring_right - 0.7}] [expr {$ring_right + 0.3}] [expr {$ring_right - 0.7}] [expr {$ring_right - 0.1}]] {
        rect metal1 $tab_x1 [expr {$y0 - 0.5}] $tab_x2 [expr {$y0 + 0.5}]
        via_stack 1 3 $stack_x1 [expr {$y0 - 0.5}] $stack_x2 [expr {$y0 + 0.5}]
    }

    return [dict create C $collector B $base CR $reference_collector BR $reference_base GND $emitter \
        ring [dict get $ring outer] centres $centres reference $reference_x]
}

proc ankerbias::npn_array {params} {
    set params [npn_array_check $params]
    if {[dict get $params degeneration] ne ""} {
        return [npn_array_rf_draw $params]
    }
    return [npn_array_draw $params]
}

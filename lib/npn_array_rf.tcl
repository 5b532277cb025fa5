# DEGENERATED ARRAY
# npn_array with degeneration draws every unit over its own rppd emitter resistor and, with bypass, across each
# output resistor two cap_cmim halves fed at their middle: the emitter rises through a stack from Metal2 to
# TopMetal1, and a TopMetal1 plate as wide as the MIM carries it to one half above the row and one below it.
# The halves' bottom plates join two Metal5 ground sheets, one above and one below the row, which meet at the
# row's ends, where they are stitched to the ring, and through Metal5 stitches across the slot between
# neighbouring units. The slot holds the B and C buses, so no ground plate lies along them. B and C rise to
# TopMetal2 in a column at the row's centre. QR sits at the left end, over four segments (two in parallel, twice
# in series), and every resistor's far end returns to one Metal2 and Metal3 bus that meets the lower sheet at one
# star point, placed where QR's far end sits closest to the outputs' mean drop.
namespace eval ankerbias::npn_rf {
    # Least TopMetal1 space (TM1.b), rounded up to the grid
    variable plate_space 1.65
    # Rows in um from the emitter line. The B bus runs over the units' lower half, so the base straps stay short.
    variable base_bus {-2.5 -1.5}
    variable resistor_top -4.6
    variable reference_top 9.4
    # The C bus' lower edge and least width. Each piece of it is as wide as the collector current it carries needs
    # at 125 C, 1.1 mA a unit (the iout row's 8.8 mA) against Metal2's 2 mA/um at 105 C halved. The column's B and
    # C pads are as wide and as tall as the bus at the centre, for the cuts that the whole collector current needs
    # and so that B's stack adds little resistance to the array's base.
    variable collector_bus {4.4 5.6}
    variable unit_current 1.1
    variable metal2_density 1.0
    # Sheet edges keep 0.6 um from the column's Metal5 pads, and each sheet encloses its MIMs by 0.6 um (MIM.c)
    variable lower_sheet_top -3.2
    variable upper_sheet_bottom 10.0
    variable enclosure 0.6
    variable join 2.0
    # Metal5 stitches across the slot keep 1.4 um from the emitter islands beside them, 3.05 um wide at the 8.65 um
    # pitch. Each stitch adds about 0.2 fF to C where it crosses the C bus, nearly whatever its width, and at 1.2 um
    # C rose by 5.0 % over the array without stitches.
    variable stitch_clearance 1.4
    # Metal2 and Metal3 in parallel, 0.103 ohm/sq each in the kit's technology LEF
    variable return_height 4.0
    variable return_sheet 0.0515
    variable island 1.4
    variable strap 0.6
    variable resistor_w 2.0
}

proc ankerbias::npn_array_rf_check {params} {
    set units [dict get $params units]
    if {$units % 2 != 0 || $units < 2} {
        error "npn_array: units must be even and at least 2 with degeneration, so the feed column sits at the centre, got $units"
    }
    if {[dict get $params reference] != 0} {
        error "npn_array: reference must be 0 with degeneration (QR at the left end), got [dict get $params reference]"
    }
    set r [number npn_array $params degeneration]
    if {$r <= 0} {
        error "npn_array: degeneration must be above 0 ohm, got $r"
    }
    set l [rppd_length $npn_rf::resistor_w $r]
    if {$l < $rppd::min_l - 1e-9} {
        error "npn_array: degeneration of $r ohm needs l = $l um at w = $npn_rf::resistor_w um, below the kit's $rppd::min_l um"
    }
    if {$l > 4.0 + 1e-9} {
        error "npn_array: degeneration of $r ohm needs l = $l um, more than the 4.0 um that fits under the B bus"
    }

    set least $npn::pitch
    set bypass [dict get $params bypass]
    if {$bypass ne ""} {
        if {[catch {llength $bypass} count] || $count != 2} {
            error "npn_array: bypass must be two sizes w l of each MIM half, got \"$bypass\""
        }
        lassign $bypass w l
        if {[catch {cmim_array_check [list w $w l $l]} message]} {
            error "npn_array: bypass [string range $message [string length "cmim_array: "] end]"
        }
        set least [expr {max($least, $w + $npn_rf::plate_space)}]
    }
    set pitch [dict get $params pitch]
    if {$pitch eq ""} {
        dict set params pitch [format %.3f [expr {ceil($least / $ankerbias::grid - 1e-6) * $ankerbias::grid}]]
    } else {
        size npn_array $params pitch $least " for the units' pSD and the TopMetal1 plates (TM1.b)"
    }
    return $params
}

# Column width between the two middle output units: the B and C pads with TopMetal1 space to the plates beside
# them, and at least room for the stacks between the units' own rings without a bypass.
proc ankerbias::npn_rf_column {params} {
    set plate 0.0
    if {[dict get $params bypass] ne ""} {
        set plate [lindex [dict get $params bypass] 0]
    }
    set column [expr {max([dict get $params pitch], $plate + 2 * $npn_rf::plate_space + [npn_rf_collector_width $params],
        2 * [lindex $npn::unit_box 2] + [npn_rf_collector_width $params] + 0.6)}]
    # On 0.01 um, so the column's centre falls on the grid
    return [format %.3f [expr {ceil($column / 0.01 - 1e-6) * 0.01}]]
}

# Draws the row with QR's centre at origin. Returns the boxes of C and B (TopMetal2), CR and BR, GND (the star
# on Metal5), the outputs' emitters (Metal5 islands, or the Metal3 pads without bypass), ER and EM (QR's
# emitter and resistor middle), the ring, the unit centres, and the measurements for lib/rf_parasitics.py.
proc ankerbias::npn_array_rf_draw {params} {
    set units [dict get $params units]
    set pitch [dict get $params pitch]
    set bypass [dict get $params bypass]
    lassign [dict get $params origin] x0 y0
    set cell [kit_cell $npn::cell $npn::file]
    set half [expr {$units / 2}]
    set column [npn_rf_column $params]

    # Unit centres, QR first
    set xs [list $x0]
    for {set k 0} {$k < $units} {incr k} {
        set x [expr {$x0 + ($k + 1) * $pitch}]
        if {$k >= $half} {
            set x [expr {$x + $column - $pitch}]
        }
        lappend xs $x
    }
    set outputs [lrange $xs 1 end]
    set centre [expr {[lindex $outputs [expr {$half - 1}]] + $column / 2.0}]
    set first [lindex $outputs 0]
    set last [lindex $outputs end]

    place $cell QR $x0 $y0
    set index 0
    foreach x $outputs {
        place $cell Q$index $x $y0
        incr index
    }

    # BUSES AND STRAPS
    set s $npn_rf::strap
    lassign $npn::collector_bar - cbar_bottom
    lassign $npn::base_bar - - - bbar_top
    lassign $npn_rf::collector_bus cb1 cb2
    lassign $npn_rf::base_bus bb1 bb2
    # Collector straps are Metal1 and Metal2 together from the bar up, the Metal2 0.28 um clear of the emitter's
    foreach x $outputs {
        rect metal1 [expr {$x - $s}] [expr {$y0 + $cbar_bottom}] [expr {$x + $s}] [expr {$y0 + $cb2}]
        rect via1 [expr {$x - $s}] [expr {$y0 + 1.05}] [expr {$x + $s}] [expr {$y0 + $cb2}]
        rect metal1 [expr {$x - $s}] [expr {$y0 + $bb1}] [expr {$x + $s}] [expr {$y0 + $bbar_top}]
        rect via1 [expr {$x - $s}] [expr {$y0 + $bb1}] [expr {$x + $s}] [expr {$y0 + $bb2}]
    }
    for {set k 0} {$k < $units} {incr k} {
        if {$k < $half} {
            set carried [expr {$k + 1}]
            set x1 [expr {[lindex $outputs $k] - $s}]
            set x2 [expr {$k == $half - 1 ? $centre : [lindex $outputs [expr {$k + 1}]]}]
        } else {
            set carried [expr {$units - $k}]
            set x1 [expr {$k == $half ? $centre : [lindex $outputs [expr {$k - 1}]]}]
            set x2 [expr {[lindex $outputs $k] + $s}]
        }
        set width [npn_rf_bus_width $carried]
        rect metal2 $x1 [expr {$y0 + $cb1}] $x2 [expr {$y0 + $cb1 + $width}]
    }
    rect metal2 [expr {$first - $s}] [expr {$y0 + $bb1}] [expr {$last + $s}] [expr {$y0 + $bb2}]

    # QR's collector rises to a pad above the C bus' height, its base goes left on Metal2 over QR's resistors
    rect metal1 [expr {$x0 - $s}] [expr {$y0 + $cbar_bottom}] [expr {$x0 + $s}] [expr {$y0 + $npn_rf::reference_top}]
    set reference_collector [list [expr {$x0 - $s}] [expr {$y0 + $npn_rf::reference_top - 0.6}] [expr {$x0 + $s}] \
        [expr {$y0 + $npn_rf::reference_top}]]
    rect metal1 [expr {$x0 - $s}] [expr {$y0 + $bb1}] [expr {$x0 + $s}] [expr {$y0 + $bbar_top}]
    rect via1 [expr {$x0 - $s}] [expr {$y0 + $bb1}] [expr {$x0 + $s}] [expr {$y0 + $bb2}]
    set base_left [expr {$x0 - 6.0}]
    rect metal2 $base_left [expr {$y0 + $bb1}] [expr {$x0 + $s}] [expr {$y0 + $bb2}]
    set reference_base [list $base_left [expr {$y0 + $bb1}] [expr {$base_left + 1.2}] [expr {$y0 + $bb2}]]

    # RESISTORS
    # Each upper pad lies at resistor_top, the lower one returns to the bus below. The pads are 1.0 um tall.
    set w $npn_rf::resistor_w
    set r [dict get $params degeneration]
    set l [rppd_length $w $r]
    set device [kit_variant rppd $w $l]
    lassign [dict get $device end2] - - - end2_top
    set ry [expr {$y0 + $npn_rf::resistor_top - ($end2_top + $rppd::pad)}]
    set resistors {}
    foreach x $outputs {
        lappend resistors [rppd_resistor [list segments 1 w $w l $l origin [list [expr {$x - $w / 2.0}] $ry]]]
    }
    set pair_a [rppd_resistor [list segments 2 connection parallel w $w l $l origin [list [expr {$x0 - $w - 0.5}] $ry]]]
    set pair_b [rppd_resistor [list segments 2 connection parallel w $w l $l origin [list [expr {$x0 - 3 * $w - 1.5 - 2.0}] $ry]]]
    lassign [dict get $pair_a end1] - em1 em_right em2
    lassign [dict get $pair_b end1] em_left
    set middle [list $em_left $em1 $em_right $em2]
    rect metal1 {*}$middle

    # Return bus under every resistor, Metal2 and Metal3
    lassign [dict get $pair_b extent] ext_left ext_bottom
    set return_top [expr {$ext_bottom - 0.6}]
    set return_top [expr {min($return_top, [lindex [dict get $pair_b end1] 1] - 0.6)}]
    set return_bottom [expr {$return_top - $npn_rf::return_height}]
    set return_box [list $ext_left $return_bottom [expr {$last + 1.0}] $return_top]
    rect metal2 {*}$return_box
    rect via2 [expr {$ext_left + 0.1}] [expr {$return_bottom + 0.1}] [expr {$last + 0.9}] [expr {$return_top - 0.1}]

    # Emitters down to their resistors on Metal4, which keeps them further from the B bus than Metal3 would, and
    # far ends down to the return bus on Metal2
    set emitter_pads {}
    foreach x [concat [list $x0] $outputs] resistor [concat [list $pair_a] $resistors] {
        lassign [dict get $resistor end2] - py1 - pad_top
        # The emitter's Metal2 grows sideways to hold more Via2 cuts, 0.28 um under the collector strap
        rect metal2 [expr {$x - 1.6}] [expr {$y0 - 0.785}] [expr {$x + 1.6}] [expr {$y0 + 0.77}]
        rect via2 [expr {$x - 1.5}] [expr {$y0 - 0.7}] [expr {$x + 1.5}] [expr {$y0 + 0.7}]
        rect via3 [expr {$x - 0.7}] [expr {$y0 - 0.6}] [expr {$x + 0.7}] [expr {$y0 + 0.6}]
        rect metal4 [expr {$x - $s}] [expr {$py1 + 0.1}] [expr {$x + $s}] [expr {$y0 + 0.6}]
        via_stack 1 4 [expr {$x - 0.9}] [expr {$py1 + 0.1}] [expr {$x + 0.9}] [expr {$pad_top - 0.1}]
        lappend emitter_pads [list [expr {$x - 0.7}] [expr {$y0 - 0.6}] [expr {$x + 0.7}] [expr {$y0 + 0.6}]]
        if {$resistor ne $pair_a} {
            lassign [dict get $resistor end1] - ey1 - ey2
            rect via1 [expr {$x - 0.9}] [expr {$ey1 + 0.1}] [expr {$x + 0.9}] [expr {$ey2 - 0.1}]
            rect metal2 [expr {$x - $s}] $return_top [expr {$x + $s}] [expr {$ey2 - 0.1}]
        }
    }
    lassign [dict get $pair_b end2] - gy1 - gy2
    set far_x [expr {$x0 - 2 * $w - 2.0 - 0.5}]
    rect via1 [expr {$far_x - $s}] [expr {$gy1 + 0.1}] [expr {$far_x + $s}] [expr {$gy2 - 0.1}]
    rect metal2 [expr {$far_x - $s}] $return_top [expr {$far_x + $s}] [expr {$gy2 - 0.1}]

    # RING
    set ring_left [expr {$ext_left - 1.0}]
    set ring_right [expr {$last + [lindex $npn::unit_box 2] + 1.0}]
    set ring_bottom [expr {$return_bottom - 0.6}]
    set ring_top [expr {$y0 + $npn_rf::reference_top + 0.6}]
    set ring [guard_ring [list kind ptap width 1.0 box [list $ring_left $ring_bottom $ring_right $ring_top]]]

    # CENTRE COLUMN
    # B and C rise from their buses to TopMetal2 pads, where the gain stage takes them. B's stack hangs below its
    # bus, into a notch of the lower ground sheet, which keeps the two stacks 6.9 um apart: side by side, B
    # coupled 1.23 fF to C, against 0.77 fF so.
    set c [expr {[npn_rf_collector_width $params] / 2.0}]
    set base_stack_bottom [expr {$y0 + $bb1 - 2 * $c}]
    set pads [dict create]
    foreach {name box} [list C [list [expr {$centre - $c}] [expr {$y0 + $cb1}] [expr {$centre + $c}] [expr {$y0 + $cb1 + 2 * $c}]] \
            B [list [expr {$centre - $c}] $base_stack_bottom [expr {$centre + $c}] [expr {$y0 + $bb1}]]] {
        lassign $box bx1 by1 bx2 by2
        rect metal2 $bx1 $by1 $bx2 [expr {max($by2, $y0 + $bb2)}]
        via_stack 2 5 [expr {$bx1 + 0.1}] [expr {$by1 + 0.1}] [expr {$bx2 - 0.1}] [expr {$by2 - 0.1}]
        rect metal5 {*}$box
        # Magic keeps its cuts 0.1 um inside a TopVia1 area, TopMetal1 asks 0.42 um
        rect via5 [expr {$bx1 + 0.32}] [expr {$by1 + 0.32}] [expr {$bx2 - 0.32}] [expr {$by2 - 0.32}]
        rect via6 {*}$box
        dict set pads $name $box
    }

    # Star point. The return bus meets the lower ground sheet (or the ring's Metal1 without one) at the gap
    # between two outputs, or at the column, where QR's far end sits closest to the outputs' mean drop.
    set taps [concat [list $far_x] $outputs]
    set candidates [list $centre]
    for {set k 0} {$k < $units - 1} {incr k} {
        if {$k != $half - 1} {
            lappend candidates [expr {([lindex $outputs $k] + [lindex $outputs [expr {$k + 1}]]) / 2.0}]
        }
    }
    set ohm_um [expr {$npn_rf::return_sheet / $npn_rf::return_height}]
    lassign [npn_rf_star $taps $candidates $ohm_um] star_x star_offset star_drops
    set q 2.0
    if {$bypass eq ""} {
        lassign [dict get $ring sides bottom] - rb1 - rb2
        rect metal2 [expr {$star_x - $q}] [expr {$rb1 + 0.1}] [expr {$star_x + $q}] $return_top
        rect via1 [expr {$star_x - $q}] [expr {$rb1 + 0.1}] [expr {$star_x + $q}] [expr {$rb2 - 0.1}]
        set star [list [expr {$star_x - $q}] [expr {$rb1 + 0.1}] [expr {$star_x + $q}] [expr {$rb2 - 0.1}]]
        set ground_layer metal1
    } else {
        set star [list [expr {$star_x - $q}] [expr {$return_bottom + 0.2}] [expr {$star_x + $q}] [expr {$return_top - 0.2}]]
        via_stack 3 5 {*}$star
        set ground_layer metal5
    }

    # MEASUREMENTS
    # Lines for lib/rf_parasitics.py, in the names of study/mismatch/strip_copy.tcl. k counts the outputs.
    set spec {}
    set ym_c [expr {$y0 + ($cb1 + $cb2) / 2.0}]
    set ym_b [expr {$y0 + ($bb1 + $bb2) / 2.0}]
    lappend spec [format "stack C.stack C %.3f %.3f metal2 topmetal2" $centre [expr {$y0 + $cb1 + $c}]]
    lappend spec [format "stack B.stack B %.3f %.3f metal2 topmetal2" $centre [expr {$base_stack_bottom + $c}]]
    for {set k 0} {$k < $units} {incr k} {
        set x [lindex $outputs $k]
        if {$k == $half - 1 || $k == $half} {
            set toward $centre
        } elseif {$k < $half} {
            set toward [lindex $outputs [expr {$k + 1}]]
        } else {
            set toward [lindex $outputs [expr {$k - 1}]]
        }
        foreach {net y} [list C $ym_c B $ym_b] {
            lappend spec [format "strip %s%d.seg %s metal2 %.3f %.3f %.3f %.3f" $net $k $net $x $y $toward $y]
        }
        lappend spec [format "strip C%d.strap C metal1 %.3f %.3f %.3f %.3f" $k $x [expr {$y0 + 1.25}] $x [expr {$y0 + $cb1}]]
        lappend spec [format "strip B%d.strap B metal1 %.3f %.3f %.3f %.3f" $k $x [expr {$y0 - 1.26}] $x [expr {$y0 + $bb2}]]
    }

    set result [dict create C [dict get $pads C] B [dict get $pads B] CR $reference_collector BR $reference_base \
        ER [lindex $emitter_pads 0] EM $middle ring [dict get $ring outer] centres $xs reference $x0 \
        column $centre pitch $pitch GND $star ground_layer $ground_layer resistor_l $l \
        star_x $star_x star_offset_mV $star_offset return_drops_mV $star_drops]
    if {$bypass eq ""} {
        dict set result emitters [lrange $emitter_pads 1 end]
        dict set result emitter_layer metal3
        dict set result measurements $spec
        return $result
    }

    # BYPASS
    lassign $bypass cw cl
    set e $npn_rf::enclosure
    set lower_top [expr {$y0 + $npn_rf::lower_sheet_top - $e}]
    set upper_bottom [expr {$y0 + $npn_rf::upper_sheet_bottom + $e}]
    set islands {}
    set capacitance 0.0
    set k 0
    foreach x $outputs {
        set cx [expr {$x - $cw / 2.0}]
        foreach y [list [expr {$lower_top - $cl}] $upper_bottom] {
            set array [cmim_array [list w $cw l $cl origin [list $cx $y] tab none]]
            set capacitance [expr {$capacitance + [dict get $array capacitance_fF]}]
        }
        rect metal6 $cx [expr {$lower_top - $cl}] [expr {$cx + $cw}] [expr {$upper_bottom + $cl}]
        set island [list [expr {$x - $npn_rf::island}] [expr {$y0 - $npn_rf::island}] [expr {$x + $npn_rf::island}] [expr {$y0 + $npn_rf::island}]]
        foreach layer {metal3 metal4 metal5} {
            rect $layer [expr {$x - 1.4}] [expr {$y0 - 1.4}] [expr {$x + 1.4}] [expr {$y0 + 1.4}]
        }
        via_stack 3 5 [expr {$x - 1.2}] [expr {$y0 - 1.2}] [expr {$x + 1.2}] [expr {$y0 + 1.2}]
        rect metal5 {*}$island
        rect via5 {*}$island
        lappend islands $island
        lappend spec [format "stack E%d.stack E%d %.3f %.3f metal2 topmetal1" $k $k $x $y0]
        lappend spec [format "strip E%d.up E%d topmetal1 %.3f %.3f %.3f %.3f" $k $k $x $y0 $x $upper_bottom]
        lappend spec [format "strip E%d.down E%d topmetal1 %.3f %.3f %.3f %.3f" $k $k $x $y0 $x $lower_top]
        incr k
    }

    # Ground sheets, joined at both ends of the outputs and stitched there to the ring
    set sheet_left [expr {$first - $cw / 2.0 - $e - $npn_rf::join}]
    set sheet_right [expr {$last + $cw / 2.0 + $e + $npn_rf::join}]
    set sheet_bottom [expr {$lower_top - $cl - $e}]
    set sheet_top [expr {$upper_bottom + $cl + $e}]
    set notch_left [expr {$centre - $c - $e}]
    set notch_right [expr {$centre + $c + $e}]
    set slot_bottom [expr {$y0 + $npn_rf::lower_sheet_top}]
    set slot_top [expr {$y0 + $npn_rf::upper_sheet_bottom}]
    rect metal5 $sheet_left $sheet_bottom $notch_left $slot_bottom
    rect metal5 $notch_right $sheet_bottom $sheet_right $slot_bottom
    rect metal5 $notch_left $sheet_bottom $notch_right [expr {$base_stack_bottom - $e}]
    rect metal5 $sheet_left $slot_top $sheet_right $sheet_top
    set joins [list [expr {$sheet_left + $npn_rf::join / 2.0}] [expr {$sheet_right - $npn_rf::join / 2.0}]]
    foreach {jx1 jx2} [list $sheet_left [expr {$sheet_left + $npn_rf::join}] [expr {$sheet_right - $npn_rf::join}] $sheet_right] {
        rect metal5 $jx1 $sheet_bottom $jx2 $sheet_top
        foreach side {top bottom} {
            lassign [dict get $ring sides $side] - sy1 - sy2
            via_stack 1 5 [expr {$jx1 + 0.2}] [expr {$sy1 + 0.1}] [expr {$jx2 - 0.2}] [expr {$sy2 - 0.1}]
        }
    }

    # Stitches across the slot between neighbouring outputs, none at the column. Through the joins alone the upper
    # halves shared a few picohenries that each unit sees eight times, and against the lower halves they
    # anti-resonated near 75 GHz.
    set stitches [dict create]
    for {set k 0} {$k < $units - 1} {incr k} {
        if {$k == $half - 1} {
            continue
        }
        set x1 [expr {[lindex $outputs $k] + $npn_rf::island + $npn_rf::stitch_clearance}]
        set x2 [expr {[lindex $outputs [expr {$k + 1}]] - $npn_rf::island - $npn_rf::stitch_clearance}]
        rect metal5 $x1 $slot_bottom $x2 $slot_top
        dict set stitches $k [expr {($x1 + $x2) / 2.0}]
    }

    # The joins and stitches from sheet to sheet, and the upper sheet between the nodes where they and the upper
    # halves meet it, at its middle height. k counts the outputs: stitch k lies right of output k.
    set run_y [expr {($slot_top + $sheet_top) / 2.0}]
    foreach name {join0 join1} x $joins {
        lappend spec [format "strip G.%s GND metal5 %.3f %.3f %.3f %.3f" $name $x $slot_bottom $x $slot_top]
    }
    dict for {k x} $stitches {
        lappend spec [format "strip G.stitch%d GND metal5 %.3f %.3f %.3f %.3f" $k $x $slot_bottom $x $slot_top]
    }
    for {set k 0} {$k < $units} {incr k} {
        set x [lindex $outputs $k]
        if {$k != $half} {
            set left [expr {$k == 0 ? [lindex $joins 0] : [dict get $stitches [expr {$k - 1}]]}]
            lappend spec [format "strip G.sheet%d.left GND metal5 %.3f %.3f %.3f %.3f" $k $x $run_y $left $run_y]
        }
        if {$k == $half - 1} {
            set right [lindex $outputs $half]
        } elseif {$k == $units - 1} {
            set right [lindex $joins 1]
        } else {
            set right [dict get $stitches $k]
        }
        lappend spec [format "strip G.sheet%d.right GND metal5 %.3f %.3f %.3f %.3f" $k $x $run_y $right $run_y]
    }

    dict set result emitters $islands
    dict set result emitter_layer metal5
    dict set result bypass_fF $capacitance
    dict set result measurements $spec
    return $result
}

# Drops in mV along the return bus from each tap to the star at 1 mA a tap, with ohm_um of bus a um. The first tap
# is QR's far end.
proc ankerbias::npn_rf_return_drops {taps star ohm_um} {
    set drops {}
    foreach tap $taps {
        set drop 0.0
        foreach other $taps {
            # Current of other flows through the part of tap's path to the star that it shares
            if {($tap - $star) * ($other - $star) > 0} {
                set shared [expr {min(abs($tap - $star), abs($other - $star))}]
                set drop [expr {$drop + $shared * $ohm_um}]
            }
        }
        lappend drops $drop
    }
    return $drops
}

# Width of a piece of the C bus that carries the given number of units, on 0.1 um
proc ankerbias::npn_rf_bus_width {carried} {
    lassign $npn_rf::collector_bus low least
    return [expr {max($least - $low, ceil($carried * $npn_rf::unit_current / $npn_rf::metal2_density * 10 - 1e-6) / 10.0)}]
}

proc ankerbias::npn_rf_collector_width {params} {
    return [npn_rf_bus_width [expr {[dict get $params units] / 2}]]
}

# Of the candidate star points, the one where the first tap's drop lies closest to the others' mean. Returns the
# star, that offset in mV and every tap's drop.
proc ankerbias::npn_rf_star {taps candidates ohm_um} {
    set best ""
    foreach candidate $candidates {
        set drops [npn_rf_return_drops $taps $candidate $ohm_um]
        set mean [expr {[tcl::mathop::+ {*}[lrange $drops 1 end]] / ([llength $drops] - 1)}]
        set offset [expr {[lindex $drops 0] - $mean}]
        if {$best eq "" || abs($offset) < abs([lindex $best 1])} {
            set best [list $candidate $offset $drops]
        }
    }
    return $best
}

# RPPD AND RHIGH SEGMENTS
# Each segment is the kit's rppd or rhigh PCell (one straight body, b = 0) read in with gds readonly, so its
# EXTBlock, SalBlock, implants and contact bars are the kit's own. Segments stand side by side, bodies upright,
# joined at their heads in Metal1.
namespace eval ankerbias::rppd {
    # Resistance of one rppd segment in the kit's subcircuit (typical section of its resistor corners):
    # R = rsh l / (w + dw) + 2 rz / w, with rsh 260 ohm/sq, dw 0.006 um and rz 35 ohm um at each head.
    variable rsh 260.0
    variable dw 0.006
    variable rz 35.0
    # The kit's least width and length (Rppd.a, and the PCell's Lmin)
    variable min_w 0.50
    variable min_l 0.50
    # rhigh in the same form: 1360 ohm/sq, 0.04 um narrower than drawn, 80 ohm um at each head, l from 0.96 um
    variable materials {
        rppd {rsh 260.0 dw 0.006 rz 35.0 min_w 0.50 min_l 0.50}
        rhigh {rsh 1360.0 dw -0.04 rz 80.0 min_w 0.50 min_l 0.96}
    }
    # 1.0 um between bodies keeps the segments' EXTBlock, SalBlock and pSD 0.6 um apart (EXTB.b 0.31, Sal.b 0.42)
    variable gap 1.0
    # Joins and terminal pads reach 0.7 um beyond the head's own Metal1, 1.0 um in all: 1 mA at the kit's
    # Metal1 electromigration limit at 105 C
    variable pad 0.7
}

proc ankerbias::rppd_resistor_defaults {} {
    return {material rppd segments 1 connection series w 2.0 l {} r {} origin {0 0}}
}

# The length of one segment of resistance r at width w, on the kit's grid
proc ankerbias::rppd_length {w r {material rppd}} {
    variable grid
    dict with rppd::materials $material {}
    set l [expr {($r - 2.0 * $rz / $w) * ($w + $dw) / $rsh}]
    return [format %.3f [expr {round($l / $grid) * $grid}]]
}

proc ankerbias::rppd_resistance {w l {material rppd}} {
    dict with rppd::materials $material {}
    return [expr {$rsh * $l / ($w + $dw) + 2.0 * $rz / $w}]
}

proc ankerbias::rppd_resistor_check {params} {
    set params [merge rppd_resistor [rppd_resistor_defaults] $params]
    set material [dict get $params material]
    if {![dict exists $rppd::materials $material]} {
        error "rppd_resistor: material must be rppd or rhigh, got \"$material\""
    }
    set min_w [dict get $rppd::materials $material min_w]
    set min_l [dict get $rppd::materials $material min_l]
    integer rppd_resistor $params segments 1
    if {[dict get $params connection] ni {series parallel}} {
        error "rppd_resistor: connection must be series or parallel, got \"[dict get $params connection]\""
    }
    set w [size rppd_resistor $params w $min_w " for $material"]
    set l [dict get $params l]
    set r [dict get $params r]
    if {($l eq "") == ($r eq "")} {
        error "rppd_resistor: give either l (the drawn length) or r (ohm a segment), got l \"$l\" and r \"$r\""
    }
    if {$r ne ""} {
        set r [number rppd_resistor $params r]
        if {$r <= 0} {
            error "rppd_resistor: r must be above 0 ohm, got $r"
        }
        set l [rppd_length $w $r $material]
        if {$l < $min_l - 1e-9} {
            error "rppd_resistor: r of $r ohm needs l = $l um at w = $w um, below the kit's $min_l um for $material"
        }
        dict set params l $l
    } else {
        size rppd_resistor $params l $min_l " for $material"
    }
    point rppd_resistor $params origin
    return $params
}

# The Metal1 box over the heads of the segments at x1 to x2, in the span of heights given. head is the x range
# of one head's Metal1 from its segment's origin.
proc ankerbias::rppd_pad {x1 x2 y span head} {
    return [list [expr {$x1 + [lindex $head 0]}] [expr {$y + [lindex $span 0]}] \
        [expr {$x2 + [lindex $head 1]}] [expr {$y + [lindex $span 1]}]]
}

# Draws the segments with the first body's lower left corner at origin. Returns the drawn l, the nominal
# resistance of a segment and of the whole, and the Metal1 pads of the two terminals (end1, end2) and the extent
# of everything drawn, in um.
proc ankerbias::rppd_resistor_draw {params} {
    set segments [dict get $params segments]
    set w [dict get $params w]
    set l [dict get $params l]
    set material [dict get $params material]
    lassign [dict get $params origin] ox oy
    set device [kit_variant $material $w $l]
    set pitch [expr {$w + $rppd::gap}]

    # Head pads: the PCell's own head Metal1, grown outwards by pad
    lassign [dict get $device end1] hx1 lower_y1 hx2 lower_y2
    lassign [dict get $device end2] - upper_y1 - upper_y2
    set lower [list [expr {$lower_y1 - $rppd::pad}] $lower_y2]
    set upper [list $upper_y1 [expr {$upper_y2 + $rppd::pad}]]

    set head [list $hx1 $hx2]
    for {set index 0} {$index < $segments} {incr index} {
        set x [expr {$ox + $index * $pitch}]
        place [dict get $device cell] R$index $x $oy
        foreach span [list $lower $upper] {
            rect metal1 {*}[rppd_pad $x $x $oy $span $head]
        }
    }

    # Joins. In parallel one bar joins all lower heads and one all upper heads. In series, segment k meets k+1 at
    # the top for even k and at the bottom for odd k, and the last segment's free head is at the top after an
    # even number of joins.
    set last [expr {$ox + ($segments - 1) * $pitch}]
    set ends [dict create]
    if {[dict get $params connection] eq "parallel"} {
        dict set ends end1 [rppd_pad $ox $last $oy $lower $head]
        dict set ends end2 [rppd_pad $ox $last $oy $upper $head]
        rect metal1 {*}[dict get $ends end1]
        rect metal1 {*}[dict get $ends end2]
        set total [expr {[rppd_resistance $w $l $material] / $segments}]
    } else {
        for {set index 0} {$index < $segments - 1} {incr index} {
            set x [expr {$ox + $index * $pitch}]
            rect metal1 {*}[rppd_pad $x [expr {$x + $pitch}] $oy [expr {$index % 2 == 0 ? $upper : $lower}] $head]
        }
        dict set ends end1 [rppd_pad $ox $ox $oy $lower $head]
        dict set ends end2 [rppd_pad $last $last $oy [expr {$segments % 2 == 1 ? $upper : $lower}] $head]
        set total [expr {[rppd_resistance $w $l $material] * $segments}]
    }

    lassign [dict get $device extent] ex1 ey1 ex2 ey2
    set extent [list [expr {$ox + min($ex1, $hx1)}] [expr {$oy + min($ey1, [lindex $lower 0])}] \
        [expr {$last + max($ex2, $hx2)}] [expr {$oy + max($ey2, [lindex $upper 1])}]]
    return [dict merge $ends [dict create l $l r_segment [rppd_resistance $w $l $material] r_total $total extent $extent]]
}

proc ankerbias::rppd_resistor {params} {
    return [rppd_resistor_draw [rppd_resistor_check $params]]
}

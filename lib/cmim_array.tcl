# CAP_CMIM ARRAY
# Each unit is the kit's cmim PCell read in with gds readonly. Units stand 1.2 um apart, so their Metal5 bottom
# plates (0.6 um around each MIM, MIM.c) meet into one plate. One TopMetal1 sheet over all units joins the top
# plates. The bottom plate comes out as a Metal5 tab below the array.
namespace eval ankerbias::cmim {
    variable gap 1.2
    variable enclosure 0.6
    # The kit's least MIM width (MIM.a), least and greatest MIM area (MIM.f, MIM.g)
    variable min_size 1.14
    variable min_area 1.30
    variable max_area 5625.0
    # The tab holds Via4 at least 0.81 um from the MIM, as Magic's rules for the kit ask
    variable tab 2.0
    # Least TopMetal1 width (TM1.a)
    variable min_top 1.64
    # Capacitance coefficients of the kit's cap_cmim (typical section of its capacitor corners), fF/um2 and fF/um
    variable carea 1.5
    variable cperi 0.04
}

proc ankerbias::cmim_array_defaults {} {
    return {rows 1 columns 1 w 10.0 l 10.0 origin {0 0} tab below}
}

proc ankerbias::cmim_unit_fF {w l} {
    return [expr {$cmim::carea * $w * $l + $cmim::cperi * 2.0 * ($w + $l)}]
}

proc ankerbias::cmim_array_check {params} {
    set params [merge cmim_array [cmim_array_defaults] $params]
    integer cmim_array $params rows 1
    integer cmim_array $params columns 1
    set w [size cmim_array $params w $cmim::min_size " for cap_cmim"]
    set l [size cmim_array $params l $cmim::min_size " for cap_cmim"]
    set area [expr {$w * $l}]
    if {$area < $cmim::min_area - 1e-9} {
        error "cmim_array: w l must give at least $cmim::min_area um2 a unit (MIM.f), got [format %.4f $area]"
    }
    if {$area > $cmim::max_area + 1e-9} {
        error "cmim_array: w l must give at most $cmim::max_area um2 a unit (MIM.g), got [format %.2f $area]"
    }
    point cmim_array $params origin
    if {[dict get $params tab] ni {below none}} {
        error "cmim_array: tab must be below or none, got \"[dict get $params tab]\""
    }
    return $params
}

# Draws the array with the lower left MIM corner at origin. Returns the TopMetal1 top plate (top), the Metal5
# tab of the bottom plate (bottom), the whole Metal5 plate (plate), the extent, and the nominal capacitance in fF.
proc ankerbias::cmim_array_draw {params} {
    set rows [dict get $params rows]
    set columns [dict get $params columns]
    set w [dict get $params w]
    set l [dict get $params l]
    lassign [dict get $params origin] ox oy
    set device [kit_variant cmim $w $l]

    set index 0
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            place [dict get $device cell] C$index [expr {$ox + $column * ($w + $cmim::gap)}] [expr {$oy + $row * ($l + $cmim::gap)}]
            incr index
        }
    }

    set x2 [expr {$ox + $columns * $w + ($columns - 1) * $cmim::gap}]
    set y2 [expr {$oy + $rows * $l + ($rows - 1) * $cmim::gap}]
    set e $cmim::enclosure
    # The sheet covers every MIM and the PCell's own TopMetal1 (which can reach past the MIM), and it is at
    # least TM1.a wide each way, so it leaves no notch and no narrow piece at the least unit size
    lassign [dict get $device top] px1 py1 px2 py2
    set top [list [expr {$ox + min(0, $px1)}] [expr {$oy + min(0, $py1)}] \
        [expr {$x2 + max(0, $px2 - $w)}] [expr {$y2 + max(0, $py2 - $l)}]]
    foreach {low high} {0 2 1 3} {
        set grow [expr {($cmim::min_top - ([lindex $top $high] - [lindex $top $low])) / 2.0}]
        if {$grow > 0} {
            lset top $low [expr {[lindex $top $low] - $grow}]
            lset top $high [expr {[lindex $top $high] + $grow}]
        }
    }
    rect metal6 {*}$top
    # Without the tab the caller joins the plate where it needs to
    set tab [expr {[dict get $params tab] eq "below" ? $cmim::tab : 0.0}]
    set plate [list [expr {$ox - $e}] [expr {$oy - $e - $tab}] [expr {$x2 + $e}] [expr {$y2 + $e}]]
    rect metal5 {*}$plate
    set bottom [list [expr {$ox - $e}] [expr {$oy - $e - $tab}] [expr {$x2 + $e}] [expr {$oy - $e}]]
    return [dict create top $top bottom $bottom plate $plate extent $plate \
        capacitance_fF [expr {$rows * $columns * [cmim_unit_fF $w $l]}]]
}

# Ties the bottom plate of a drawn array to a ring below it: the tab reaches over the ring's lower side and drops
# to its Metal1 there through a via stack.
proc ankerbias::cmim_tie_bottom {array ring} {
    lassign [dict get $array bottom] x1 - x2 y2
    lassign [dict get $ring sides bottom] - ry1 - ry2
    rect metal5 $x1 [expr {$ry1 + 0.1}] $x2 $y2
    via_stack 1 5 $x1 [expr {$ry1 + 0.1}] $x2 [expr {$ry2 - 0.1}]
}

proc ankerbias::cmim_array {params} {
    return [cmim_array_draw [cmim_array_check $params]]
}

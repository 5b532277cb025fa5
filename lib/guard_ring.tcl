# GUARD RING
# A closed ring of tap diffusion outside a box, with a contact row and Metal1 all the way round. Each side runs the
# full outer length, so the corners are drawn twice and closed in every layer. Magic cuts the contact row into
# 0.16 um contacts at the kit's least pitch of 0.34 um.
proc ankerbias::guard_ring_defaults {} {
    return {box {0 0 10 10} kind ptap width 1.0 well fill}
}

proc ankerbias::guard_ring_check {params} {
    variable grid
    set params [merge guard_ring [guard_ring_defaults] $params]
    set box [dict get $params box]
    if {[catch {llength $box} count] || $count != 4} {
        error "guard_ring: box must be four numbers x1 y1 x2 y2, got \"$box\""
    }
    foreach value $box {
        if {![string is double -strict $value]} {
            error "guard_ring: box must be four numbers x1 y1 x2 y2, got \"$box\""
        }
        if {![on_grid $value]} {
            error "guard_ring: box must be on the $grid um grid, got \"$box\""
        }
    }
    lassign $box x1 y1 x2 y2
    if {$x2 <= $x1 || $y2 <= $y1} {
        error "guard_ring: box must have x2 > x1 and y2 > y1, got \"$box\""
    }
    set kind [dict get $params kind]
    if {$kind ni {ptap ntap}} {
        error "guard_ring: kind must be ptap or ntap, got \"$kind\""
    }
    # The contact row needs 0.3 um of diffusion on both sides of a 0.4 um strip (Cnt.c, Cnt.g2)
    size guard_ring $params width 1.0
    set well [dict get $params well]
    if {$well ni {fill ring}} {
        error "guard_ring: well must be fill or ring, got \"$well\""
    }
    if {$kind eq "ptap" && $well ne "fill"} {
        error "guard_ring: well ring is for an ntap ring, a ptap ring has no well"
    }
    # A ring-only NWell leaves a notch of the box less 2 x 0.3 um, and NW.b asks 0.62 um
    if {$well eq "ring" && min($x2 - $x1, $y2 - $y1) < 1.22 - 1e-9} {
        error "guard_ring: box must be at least 1.22 um each way for well ring (NWell notch NW.b), got \"$box\""
    }
    return $params
}

# Draws the ring outside the given box and returns its outer box and its four sides.
# An ntap ring with well fill is a well tie: its NWell covers the ring and everything inside it, for PMOS.
# With well ring it is a guard ring around NMOS or npn devices: NWell lies over the ring only.
proc ankerbias::guard_ring_draw {params} {
    lassign [dict get $params box] x1 y1 x2 y2
    set width [dict get $params width]
    set kind [dict get $params kind]
    lassign [dict get {ptap {psd psc} ntap {nsd nsc}} $kind] diffusion contact

    # Contacts stay 0.3 um inside the diffusion on every side (Cnt.c, Cnt.g2)
    set inset 0.3
    set outer [list [expr {$x1 - $width}] [expr {$y1 - $width}] [expr {$x2 + $width}] [expr {$y2 + $width}]]
    lassign $outer ox1 oy1 ox2 oy2
    set sides [dict create \
        left   [list $ox1 $oy1 $x1 $oy2] \
        right  [list $x2 $oy1 $ox2 $oy2] \
        bottom [list $ox1 $oy1 $ox2 $y1] \
        top    [list $ox1 $y2 $ox2 $oy2]]

    # NWell encloses the tie by 0.24 um (NW.e), rounded up
    if {$kind eq "ntap"} {
        set margin 0.3
        if {[dict get $params well] eq "fill"} {
            rect nwell [expr {$ox1 - $margin}] [expr {$oy1 - $margin}] [expr {$ox2 + $margin}] [expr {$oy2 + $margin}]
        } else {
            dict for {side edges} $sides {
                lassign $edges sx1 sy1 sx2 sy2
                rect nwell [expr {$sx1 - $margin}] [expr {$sy1 - $margin}] [expr {$sx2 + $margin}] [expr {$sy2 + $margin}]
            }
        }
    }
    dict for {side edges} $sides {
        rect $diffusion {*}$edges
    }
    dict for {side edges} $sides {
        lassign $edges sx1 sy1 sx2 sy2
        rect $contact [expr {$sx1 + $inset}] [expr {$sy1 + $inset}] [expr {$sx2 - $inset}] [expr {$sy2 - $inset}]
    }
    return [dict create outer $outer sides $sides]
}

proc ankerbias::guard_ring {params} {
    return [guard_ring_draw [guard_ring_check $params]]
}

proc ankerbias::guard_ring_defaults {} {
    return {box {0 0 10 10} kind ptap width 1.0}
}

proc ankerbias::guard_ring_check {params} {
    set params [merge guard_ring [guard_ring_defaults] $params]
    set box [dict get $params box]
    if {[llength $box] != 4} {
        error "guard_ring: box must be four numbers x1 y1 x2 y2, got \"$box\""
    }
    foreach value $box {
        if {![string is double -strict $value]} {
            error "guard_ring: box must be four numbers x1 y1 x2 y2, got \"$box\""
        }
    }
    lassign $box x1 y1 x2 y2
    if {$x2 <= $x1 || $y2 <= $y1} {
        error "guard_ring: box must have x2 > x1 and y2 > y1, got \"$box\""
    }
    if {[dict get $params kind] ni {ptap ntap}} {
        error "guard_ring: kind must be ptap or ntap, got \"[dict get $params kind]\""
    }
    set width [number guard_ring $params width]
    if {$width < 1.0} {
        error "guard_ring: width must be at least 1.0 um, got $width"
    }
    return $params
}

# Draws the ring outside the given box and returns its outer box and its four Metal1 sides. An ntap ring is a
# well tie, so its NWell covers the ring and everything inside it.
proc ankerbias::guard_ring_draw {params} {
    lassign [dict get $params box] x1 y1 x2 y2
    set width [dict get $params width]
    lassign [dict get {ptap {psd psc} ntap {nsd nsc}} [dict get $params kind]] diffusion contact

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
    if {[dict get $params kind] eq "ntap"} {
        set margin 0.3
        rect nwell [expr {$ox1 - $margin}] [expr {$oy1 - $margin}] [expr {$ox2 + $margin}] [expr {$oy2 + $margin}]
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

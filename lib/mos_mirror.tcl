# FINGER ROW GEOMETRY
# A row is one diffusion with its gates side by side. Strips between gates alternate source and drain, starting
# and ending with a source, so gates 2k and 2k+1 share the drain strip between them.
namespace eval ankerbias::mos {
    variable strip 0.40
    variable contact 0.16
    variable contact_inset 0.07
    variable endcap 0.20
    variable pad_contact {0.25 0.41}
    variable pad_metal {0.20 0.46}
    variable poly_top 0.48
    # Kit electromigration limits at 105 C are 2 mA/um of Metal2 or Metal3 and 0.4 mA a via. A bus carries one
    # row's share and a strap a whole device's current, up to 1 mA.
    variable bus 0.30
    variable bus_pitch 0.60
    variable bus_offset 0.60
    variable strap 1.00
    variable strap_pitch 1.50
    variable ring_clearance 1.20
    variable ring_width 1.0
    variable layers {
        nmos {diff hvndiff fet hvnfet contact hvndc ring ptap min_l 0.45}
        pmos {diff hvpdiff fet hvpfet contact hvpdc ring ntap min_l 0.40}
    }
    # A contact column with its 0.07 um of diffusion at both ends needs 0.30 um, more than the kit's 0.15 um
    variable min_w 0.30
}

proc ankerbias::mos_mirror_defaults {} {
    return {kind nmos w 2.0 l 2.0 rows {{D A B B A D}} ratio {A 1 B 1} nets {} origin {0 0}}
}

proc ankerbias::mos_mirror_check {params} {
    set params [merge mos_mirror [mos_mirror_defaults] $params]

    set kind [dict get $params kind]
    if {![dict exists $mos::layers $kind]} {
        error "mos_mirror: kind must be nmos or pmos, got \"$kind\""
    }
    set min_l [dict get $mos::layers $kind min_l]
    foreach {key least} [list w $mos::min_w l $min_l] {
        size mos_mirror $params $key $least " for sg13_hv_$kind"
    }

    # Unit counts per device
    set ratio [dict get $params ratio]
    if {[catch {dict size $ratio}] || [dict size $ratio] == 0} {
        error "mos_mirror: ratio must be a dict of device letter and units, got \"$ratio\""
    }
    dict for {letter units} $ratio {
        if {![regexp {^[A-CE-Z]$} $letter]} {
            error "mos_mirror: ratio names device \"$letter\", devices are single capitals other than D"
        }
        if {![string is entier -strict $units] || $units < 1} {
            error "mos_mirror: ratio of $letter must be a whole number of at least 1, got \"$units\""
        }
    }

    set rows [dict get $params rows]
    if {[catch {llength $rows}] || [llength $rows] == 0} {
        error "mos_mirror: rows must be a list of patterns, got \"$rows\""
    }
    set counts [dict create]
    set index 0
    foreach row $rows {
        if {[catch {llength $row}] || [llength $row] < 4 || [llength $row] % 2} {
            error "mos_mirror: row $index \"$row\" must hold an even number of gates, at least four"
        }
        if {[lindex $row 0] ne "D" || [lindex $row end] ne "D"} {
            error "mos_mirror: row $index \"$row\" must start and end with a dummy D"
        }
        foreach letter $row {
            if {$letter ne "D" && ![dict exists $ratio $letter]} {
                error "mos_mirror: row $index \"$row\" names device \"$letter\", which ratio does not give"
            }
            if {$letter ne "D"} {
                dict incr counts $letter
            }
        }
        # Gates 2k and 2k+1 share a drain, so they must be one device, or a dummy beside a device
        foreach {left right} $row {
            if {$left eq "D" && $right eq "D"} {
                error "mos_mirror: row $index \"$row\" has two dummies on one drain"
            }
            if {$left ne "D" && $right ne "D" && $left ne $right} {
                error "mos_mirror: row $index \"$row\" puts $left and $right on one drain"
            }
        }
        incr index
    }

    # The pattern must give the asked ratio
    set letters [lsort [dict keys $ratio]]
    set first [lindex $letters 0]
    foreach letter $letters {
        if {![dict exists $counts $letter]} {
            error "mos_mirror: rows hold no unit of device $letter"
        }
        if {[dict get $counts $letter] * [dict get $ratio $first] != [dict get $counts $first] * [dict get $ratio $letter]} {
            set drawn [join [lmap name $letters {dict get $counts $name}] :]
            set asked [join [lmap name $letters {dict get $ratio $name}] :]
            error "mos_mirror: rows give [join $letters :] = $drawn, not the asked ratio $asked"
        }
    }

    # Net names of the terminals, S and G or D with a device letter
    set nets [dict get $params nets]
    if {[catch {dict size $nets}]} {
        error "mos_mirror: nets must be a dict of terminal and net name, got \"$nets\""
    }
    dict for {terminal net} $nets {
        if {$terminal ne "S" && !([regexp {^[GD]([A-Z])$} $terminal - letter] && [dict exists $ratio $letter])} {
            error "mos_mirror: nets names terminal \"$terminal\", which is not S or G or D with a device letter"
        }
        if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $net]} {
            error "mos_mirror: nets gives terminal $terminal the name \"$net\", which is no net name"
        }
    }

    point mos_mirror $params origin
    return $params
}

# Draws the rows, their buses and straps inside a well-tie ring whose outer lower left corner is at origin.
# Returns the strap of each net (Metal3), the ring's outer box, and every finger with its device letter and box.
proc ankerbias::mos_mirror_draw {params} {
    set kind [dict get $params kind]
    set w [dict get $params w]
    set l [dict get $params l]
    set rows [dict get $params rows]
    set letters [lsort [dict keys [dict get $params ratio]]]
    lassign [dict get $params origin] ox oy
    foreach {name layer} [dict get $mos::layers $kind] {
        set $name $layer
    }

    # Net of every terminal, dummy gates on the source
    set net_of [dict create S S]
    foreach letter $letters {
        dict set net_of G$letter G$letter
        dict set net_of D$letter D$letter
    }
    set net_of [dict merge $net_of [dict get $params nets]]
    set nets [lsort -unique [dict values $net_of]]
    set channel_nets [lsort -unique [lmap terminal [list S {*}[lmap letter $letters {string cat D $letter}]] {dict get $net_of $terminal}]]
    set gate_nets [lsort -unique [lmap terminal [list S {*}[lmap letter $letters {string cat G $letter}]] {dict get $net_of $terminal}]]

    # Each row has its source and drain buses below and its gate buses above
    set pitch [expr {$l + $mos::strip}]
    set length 0.0
    foreach row $rows {
        set length [expr {max($length, [llength $row] * $pitch + $mos::strip)}]
    }
    set count [llength $rows]
    set y 0.0
    set bus_y [dict create]
    set row_y {}
    for {set index 0} {$index < $count} {incr index} {
        if {$index > 0} {
            set y [expr {$y + $mos::bus_pitch - $mos::bus}]
        }
        foreach net $channel_nets {
            dict set bus_y channel$index $net [list $y [expr {$y + $mos::bus}]]
            set y [expr {$y + $mos::bus_pitch}]
        }
        set y [expr {$y - $mos::bus_pitch + $mos::bus + $mos::bus_offset}]
        lappend row_y $y
        set y [expr {$y + $w + $mos::bus_offset}]
        foreach net $gate_nets {
            dict set bus_y gate$index $net [list $y [expr {$y + $mos::bus}]]
            set y [expr {$y + $mos::bus_pitch}]
        }
        set y [expr {$y - $mos::bus_pitch + $mos::bus}]
    }
    set top $y

    # Straps right of the rows, one a net
    set strap_x [dict create]
    set x [expr {$length + $mos::ring_clearance}]
    foreach net $nets {
        dict set strap_x $net $x
        set x [expr {$x + $mos::strap_pitch}]
    }
    set inner [list [expr {-$mos::ring_clearance}] [expr {-$mos::ring_clearance}] \
        [expr {$x - $mos::strap_pitch + $mos::strap + $mos::ring_clearance}] [expr {$top + $mos::ring_clearance}]]

    # Shift so that the ring's outer corner lands on origin
    set dx [expr {$ox - [lindex $inner 0] + $mos::ring_width}]
    set dy [expr {$oy - [lindex $inner 1] + $mos::ring_width}]
    set left [expr {$dx + [lindex $inner 0]}]

    set fingers {}
    for {set index 0} {$index < $count} {incr index} {
        set row [lindex $rows $index]
        set y1 [expr {$dy + [lindex $row_y $index]}]
        set y2 [expr {$y1 + $w}]
        set x0 $dx
        set gates [llength $row]

        # Diffusion, gates and gate pads
        rect $diff $x0 $y1 [expr {$x0 + $gates * $pitch + $mos::strip}] $y2
        lassign $mos::pad_contact c1 c2
        lassign $mos::pad_metal m1 m2
        for {set gate 0} {$gate < $gates} {incr gate} {
            set gx1 [expr {$x0 + $mos::strip + $gate * $pitch}]
            set gx2 [expr {$gx1 + $l}]
            rect poly $gx1 [expr {$y1 - $mos::endcap}] $gx2 $y1
            rect poly $gx1 $y2 $gx2 [expr {$y2 + $mos::poly_top}]
            rect $fet $gx1 $y1 $gx2 $y2
            rect pc [expr {$gx1 + 0.07}] [expr {$y2 + $c1}] [expr {$gx2 - 0.07}] [expr {$y2 + $c2}]
            rect metal1 [expr {$gx1 + 0.02}] [expr {$y2 + $m1}] [expr {$gx2 - 0.02}] [expr {$y2 + $m2}]
            lappend fingers [dict create letter [lindex $row $gate] row $index gate $gate box [list $gx1 $y1 $gx2 $y2]]
        }

        # Source and drain strips run to their buses
        for {set strip 0} {$strip <= $gates} {incr strip} {
            set sx1 [expr {$x0 + $strip * $pitch}]
            set sx2 [expr {$sx1 + $mos::strip}]
            if {$strip % 2 == 0} {
                set terminal S
            } else {
                set pair [lrange $row $strip-1 $strip]
                set terminal D[expr {[lindex $pair 0] eq "D" ? [lindex $pair 1] : [lindex $pair 0]}]
            }
            set centre [expr {($sx1 + $sx2) / 2.0}]
            rect $contact [expr {$centre - $mos::contact / 2.0}] [expr {$y1 + $mos::contact_inset}] \
                [expr {$centre + $mos::contact / 2.0}] [expr {$y2 - $mos::contact_inset}]
            lassign [dict get $bus_y channel$index [dict get $net_of $terminal]] by1 by2
            set by1 [expr {$dy + $by1}]
            set by2 [expr {$dy + $by2}]
            rect metal1 $sx1 $by1 $sx2 [expr {$y2 - 0.02}]
            rect via1 $sx1 $by1 $sx2 $by2
        }

        # Gates run to theirs, dummy gates to the source bus of the gate set
        for {set gate 0} {$gate < $gates} {incr gate} {
            set letter [lindex $row $gate]
            set terminal [expr {$letter eq "D" ? "S" : "G$letter"}]
            set centre [expr {$x0 + $mos::strip + $gate * $pitch + $l / 2.0}]
            set half [expr {min(0.20, $l / 2.0 - 0.02)}]
            lassign [dict get $bus_y gate$index [dict get $net_of $terminal]] by1 by2
            set by1 [expr {$dy + $by1}]
            set by2 [expr {$dy + $by2}]
            rect metal1 [expr {$centre - $half}] [expr {$y2 + $m1}] [expr {$centre + $half}] $by2
            rect via1 [expr {$centre - $half}] $by1 [expr {$centre + $half}] $by2
        }
    }

    # Buses run from the rows to the strap of their net, source buses on to the ring on the left
    dict for {group buses} $bus_y {
        dict for {net span} $buses {
            set sx [expr {$dx + [dict get $strap_x $net]}]
            lassign $span by1 by2
            set by1 [expr {$dy + $by1}]
            set by2 [expr {$dy + $by2}]
            if {$net eq [dict get $net_of S]} {
                rect metal2 [expr {$left + 0.05}] $by1 [expr {$sx + $mos::strap}] $by2
                rect metal1 [expr {$left - 0.7}] [expr {$by1 - 0.05}] [expr {$left + 0.5}] [expr {$by2 + 0.05}]
                rect via1 [expr {$left + 0.05}] $by1 [expr {$left + 0.45}] $by2
            } else {
                rect metal2 $dx $by1 [expr {$sx + $mos::strap}] $by2
            }
            rect via2 $sx $by1 [expr {$sx + $mos::strap}] $by2
        }
    }

    # Straps
    set terminals [dict create]
    foreach net $nets {
        set sx [expr {$dx + [dict get $strap_x $net]}]
        set box [list $sx $dy [expr {$sx + $mos::strap}] [expr {$dy + $top}]]
        rect metal3 {*}$box
        dict set terminals $net $box
    }

    # Well tie
    lassign $inner ix1 iy1 ix2 iy2
    set ring [guard_ring [list box [list [expr {$ix1 + $dx}] [expr {$iy1 + $dy}] [expr {$ix2 + $dx}] [expr {$iy2 + $dy}]] \
        kind $ring width $mos::ring_width]]

    return [dict create nets $terminals ring [dict get $ring outer] fingers $fingers]
}

proc ankerbias::mos_mirror {params} {
    return [mos_mirror_draw [mos_mirror_check $params]]
}

# FINGER ROW GEOMETRY
# A row is one diffusion with its gates side by side. Strips between gates alternate source and drain, starting
# with a source, so gates 2k and 2k+1 share the drain strip between them. Below the diffusion (on its source side)
# a Metal1 rail joins every source strip and every dummy gate. Above it (the gate side) a Metal1 rail joins the
# gates, or Metal2 buses do where the row has several gate nets. The drain buses run on Metal2 over the diffusion.
# Every other row is flipped, so that neighbours share a source rail or a gate rail.
namespace eval ankerbias::mos {
    variable strip 0.40
    variable metal1_space 0.18
    variable contact_width 0.16
    variable contact_inset 0.07
    variable endcap 0.20
    variable pad_contact {0.25 0.41}
    variable pad_metal {0.20 0.46}
    variable poly_top 0.48
    # Source rail below the dummy gate pads, and the gate rail of a row with one gate net
    variable rail 0.60
    variable gate_rail 0.35
    # Gate buses of a row with several gate nets, above its pads
    variable gate_bus 0.30
    variable gate_bus_pitch 0.60
    # Two rows whose gate rails merge stand 1.14 um apart, so that their gate poly keeps 0.18 um (Gat.b)
    variable shared_gate_gap 1.14
    variable row_gap 0.30
    # Drain buses over the diffusion, 0.30 um apart and 0.05 um inside it where there is room. A bus is 0.30 to
    # 1.0 um wide, so a row with n drain nets needs w of at least 0.60 n - 0.30 um.
    variable band_inset 0.05
    variable bus_gap 0.30
    variable bus_least 0.30
    variable bus_most 1.00
    # Straps stand 0.5 um apart and are at least 0.5 um wide. The kit allows 2 mA/um of Metal3 and 0.4 mA a via
    # at 105 C, so the default 1 um strap takes the PMOS output's 1 mA at half the limit.
    variable strap_space 0.50
    variable strap_least 0.50
    variable ring_clearance 0.60
    variable ring_width 1.0
    variable layers {
        nmos {diff hvndiff fet hvnfet contact hvndc ring ptap min_l 0.45}
        pmos {diff hvpdiff fet hvpfet contact hvpdc ring ntap min_l 0.40}
    }
    # A contact column with its 0.07 um of diffusion at both ends needs 0.30 um, more than the kit's 0.15 um
    variable min_w 0.30
}

proc ankerbias::mos_mirror_defaults {} {
    return {kind nmos w 2.0 l 2.0 rows {{D A B B A D}} ratio {A 1 B 1} nets {} straps {} strap 1.0 strap_widths {} origin {0 0}}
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
    set strap [size mos_mirror $params strap $mos::strap_least]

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

    # The drain buses of a row must fit over its diffusion
    set net_of [mos::net_map $letters $nets]
    set index 0
    foreach row $rows {
        set drains [llength [mos::drain_nets $row $net_of]]
        set least [format %.2f [mos::least_w $drains]]
        if {[dict get $params w] < $least - 1e-9} {
            error "mos_mirror: w must be at least $least um for the $drains drain nets of row $index \"$row\", got [dict get $params w]"
        }
        incr index
    }

    # Strap order, every net once, and room for the straps over every row
    set straps [dict get $params straps]
    set all [lsort -unique [dict values $net_of]]
    if {$straps ne ""} {
        if {[catch {llength $straps}] || [lsort $straps] ne $all} {
            error "mos_mirror: straps must name each net once ([join $all {, }]), got \"$straps\""
        }
    } else {
        set straps $all
    }

    # A net's own strap width
    set wider [dict get $params strap_widths]
    if {[catch {dict size $wider}]} {
        error "mos_mirror: strap_widths must be a dict of net and width, got \"$wider\""
    }
    dict for {net width} $wider {
        if {$net ni $straps} {
            error "mos_mirror: strap_widths names \"$net\", which is not one of the straps ([join $straps {, }])"
        }
        if {![string is double -strict $width]} {
            error "mos_mirror: strap_widths gives $net \"$width\", which is not a number"
        }
        if {$width < $mos::strap_least - 1e-9} {
            error "mos_mirror: strap_widths gives $net $width um, less than the least strap of $mos::strap_least um"
        }
        if {![on_grid $width]} {
            error "mos_mirror: strap_widths gives $net $width um, which is off the $::ankerbias::grid um grid"
        }
    }
    set widths [mos::strap_widths $straps $strap $wider]
    set index 0
    foreach row $rows {
        set problem [mos::strap_fit $row [dict get $params l] $net_of $straps $widths $mos::strap_space]
        if {$problem ne ""} {
            error "mos_mirror: row $index \"$row\" $problem"
        }
        incr index
    }

    point mos_mirror $params origin
    return $params
}

# NETS
# The net of every terminal: dummy gates on the source, the rest named by nets or after the terminal
proc ankerbias::mos::net_map {letters nets} {
    set net_of [dict create S S]
    foreach letter $letters {
        dict set net_of G$letter G$letter
        dict set net_of D$letter D$letter
    }
    return [dict merge $net_of $nets]
}

# The terminal of every strip of a row, S or D with a device letter. A drain strip with no device beside it
# (the last strip of a row that ends on an unpaired dummy) is tied to the source.
proc ankerbias::mos::strip_terminals {row} {
    set terminals {}
    set gates [llength $row]
    for {set strip 0} {$strip <= $gates} {incr strip} {
        if {$strip % 2 == 0} {
            lappend terminals S
            continue
        }
        set device ""
        foreach gate [list [expr {$strip - 1}] $strip] {
            if {$gate < $gates && [lindex $row $gate] ne "D"} {
                set device [lindex $row $gate]
            }
        }
        lappend terminals [expr {$device eq "" ? "S" : "D$device"}]
    }
    return $terminals
}

proc ankerbias::mos::drain_nets {row net_of} {
    set nets {}
    foreach terminal [strip_terminals $row] {
        if {$terminal ne "S"} {
            lappend nets [dict get $net_of $terminal]
        }
    }
    return [lsort -unique $nets]
}

proc ankerbias::mos::gate_nets {row net_of} {
    set nets {}
    foreach letter $row {
        if {$letter ne "D"} {
            lappend nets [dict get $net_of G$letter]
        }
    }
    return [lsort -unique $nets]
}

# Each gate's x span from the start of the diffusion, and the diffusion's length. Dummies may be shorter than the
# device gates (dummy_l).
proc ankerbias::mos::gate_spans {row l {dummy_l ""}} {
    variable strip
    if {$dummy_l eq ""} {
        set dummy_l $l
    }
    set spans {}
    set x $strip
    foreach letter $row {
        set length [expr {$letter eq "D" ? $dummy_l : $l}]
        lappend spans [list $x [expr {$x + $length}]]
        set x [expr {$x + $length + $strip}]
    }
    return [list $spans $x]
}

proc ankerbias::mos::least_w {drains} {
    variable bus_gap
    variable bus_least
    variable min_w
    set least [expr {$drains * $bus_least + ($drains - 1) * $bus_gap}]
    return [expr {max($least, $min_w)}]
}

# How far a row's gate side reaches beyond its diffusion, alone
proc ankerbias::mos::gate_reach {gates} {
    variable pad_metal
    variable gate_rail
    variable gate_bus
    variable gate_bus_pitch
    if {$gates == 1} {
        return [expr {[lindex $pad_metal 0] + $gate_rail}]
    }
    return [expr {[lindex $pad_metal 1] + 0.14 + $gates * $gate_bus_pitch - ($gate_bus_pitch - $gate_bus)}]
}

proc ankerbias::mos::source_reach {{rail ""}} {
    variable pad_metal
    if {$rail eq ""} {
        set rail $::ankerbias::mos::rail
    }
    return [expr {[lindex $pad_metal 1] + $rail}]
}

# ONE ROW
# A row's shapes are placed in its own frame: x as drawn, u from the source-side edge of the diffusion towards
# the gate side. With flip 0 the source side is below the diffusion, with flip 1 above it.
proc ankerbias::mos::paint {frame layer x1 u1 x2 u2} {
    lassign $frame y1 w flip
    set ya [expr {$flip ? $y1 + $w - $u1 : $y1 + $u1}]
    set yb [expr {$flip ? $y1 + $w - $u2 : $y1 + $u2}]
    set box [list $x1 [expr {min($ya, $yb)}] $x2 [expr {max($ya, $yb)}]]
    ankerbias::rect $layer {*}$box
    return $box
}

# Paints a row whose diffusion starts at x0 and spans y1 to y1 + w. gate_reach is how far the gate rail reaches
# beyond the diffusion (more than alone where it merges with the next row's). source_metal widens the Metal1 of
# each source strip between two device gates, and rail_metal2 doubles the source rail on Metal2 with Via1 all
# along it. Returns the boxes that the straps land on (the source rail, the gate rail or buses by net, the drain
# buses by net) and every finger.
proc ankerbias::mos::row {kind w l row net_of x0 y1 flip gate_reach {dummy_l ""} {rail ""} {source_metal ""}
        {rail_metal2 0}} {
    variable pad_metal
    variable layers
    if {$rail eq ""} {
        set rail $::ankerbias::mos::rail
    }
    set frame [list $y1 $w $flip]
    lassign [gate_spans $row $l $dummy_l] spans length
    set x_end [expr {$x0 + $length}]
    paint $frame [dict get $layers $kind diff] $x0 0 $x_end $w

    set fingers [gates $frame $kind $row $spans $x0]
    set active {}
    foreach finger $fingers {
        if {[dict get $finger letter] ne "D"} {
            lappend active [list {*}[dict get $finger x] [dict get $net_of G[dict get $finger letter]]]
        }
    }
    set gate_boxes [gate_rail $frame $active $x0 $x_end $gate_reach]
    set buses [drain_buses $frame [drain_nets $row $net_of] $x0 $x_end]
    strips $frame $kind $row $spans $x0 $net_of $buses $source_metal

    set source [paint $frame metal1 $x0 [expr {-[lindex $pad_metal 1] - $rail}] $x_end [expr {-[lindex $pad_metal 1]}]]
    if {$rail_metal2} {
        ankerbias::rect metal2 {*}$source
        ankerbias::rect via1 {*}$source
    }
    set drains [dict map {net bus} $buses {dict get $bus box}]
    return [dict create source $source gates $gate_boxes drains $drains fingers $fingers]
}

# Gate poly, gate contacts and pads. A device gate has its contact on the gate side, a dummy gate on the source
# side, where its pad reaches the source strip beside it.
proc ankerbias::mos::gates {frame kind row spans x0} {
    variable endcap
    variable pad_contact
    variable pad_metal
    variable poly_top
    variable layers
    lassign $frame - w
    lassign $pad_contact c1 c2
    lassign $pad_metal m1 m2
    set terminals [strip_terminals $row]
    set fingers {}
    set gate 0
    foreach letter $row span $spans {
        lassign $span gx1 gx2
        set gx1 [expr {$x0 + $gx1}]
        set gx2 [expr {$x0 + $gx2}]
        set box [paint $frame [dict get $layers $kind fet] $gx1 0 $gx2 $w]
        if {$letter eq "D"} {
            paint $frame poly $gx1 [expr {-$poly_top}] $gx2 0
            paint $frame poly $gx1 $w $gx2 [expr {$w + $endcap}]
            paint $frame pc [expr {$gx1 + 0.07}] [expr {-$c2}] [expr {$gx2 - 0.07}] [expr {-$c1}]
            set left [expr {[lindex $terminals $gate] eq "S" ? $gx1 - 0.01 : $gx1 + 0.02}]
            set right [expr {[lindex $terminals $gate+1] eq "S" ? $gx2 + 0.01 : $gx2 - 0.02}]
            paint $frame metal1 $left [expr {-$m2}] $right [expr {-$m1}]
        } else {
            paint $frame poly $gx1 [expr {-$endcap}] $gx2 0
            paint $frame poly $gx1 $w $gx2 [expr {$w + $poly_top}]
            paint $frame pc [expr {$gx1 + 0.07}] [expr {$w + $c1}] [expr {$gx2 - 0.07}] [expr {$w + $c2}]
            paint $frame metal1 [expr {$gx1 + 0.02}] [expr {$w + $m1}] [expr {$gx2 - 0.02}] [expr {$w + $m2}]
        }
        lappend fingers [dict create letter $letter box $box x [list $gx1 $gx2]]
        incr gate
    }
    return $fingers
}

# The gate rail of a row with one gate net, or a Metal2 bus a gate net above the pads, each gate reaching its
# own bus on Metal1. active lists each device gate as x1 x2 net. Returns the rail or the buses by net.
proc ankerbias::mos::gate_rail {frame active x0 x_end gate_reach} {
    variable pad_metal
    variable gate_bus
    variable gate_bus_pitch
    lassign $frame - w
    lassign $pad_metal m1 m2
    set nets [lsort -unique [lmap gate $active {lindex $gate 2}]]
    set boxes [dict create]
    if {[llength $nets] == 1} {
        set first [lindex $active 0 0]
        set last [lindex $active end 1]
        dict set boxes $nets [paint $frame metal1 [expr {$first + 0.02}] [expr {$w + $m1}] [expr {$last - 0.02}] [expr {$w + $gate_reach}]]
        return $boxes
    }
    set bus_u [dict create]
    set u [expr {$w + $m2 + 0.14}]
    foreach net $nets {
        dict set bus_u $net $u
        dict set boxes $net [paint $frame metal2 $x0 $u $x_end [expr {$u + $gate_bus}]]
        set u [expr {$u + $gate_bus_pitch}]
    }
    foreach gate $active {
        lassign $gate gx1 gx2 net
        set u [dict get $bus_u $net]
        paint $frame metal1 [expr {$gx1 + 0.02}] [expr {$w + $m1}] [expr {$gx2 - 0.02}] [expr {$u + $gate_bus}]
        paint $frame via1 [expr {$gx1 + 0.02}] $u [expr {$gx2 - 0.02}] [expr {$u + $gate_bus}]
    }
    return $boxes
}

# The drain buses share the band over the diffusion, as wide as it allows. Returns each bus's u, width and box.
proc ankerbias::mos::drain_buses {frame nets x0 x_end} {
    variable band_inset
    variable bus_gap
    variable bus_least
    variable bus_most
    lassign $frame - w
    set count [llength $nets]
    set width [expr {floor(($w - 2 * $band_inset - ($count - 1) * $bus_gap) / $count / 0.005 + 1e-6) * 0.005}]
    set width [expr {min($bus_most, max($bus_least, $width))}]
    set u [expr {($w - $count * $width - ($count - 1) * $bus_gap) / 2.0}]
    set buses [dict create]
    foreach net $nets {
        dict set buses $net [dict create u $u width $width box [paint $frame metal2 $x0 $u $x_end [expr {$u + $width}]]]
        set u [expr {$u + $width + $bus_gap}]
    }
    return $buses
}

# Contacts and Metal1 of the strips. Source strips run down to the rail, drain strips drop a via on their bus.
proc ankerbias::mos::strips {frame kind row spans x0 net_of buses {source_metal ""}} {
    variable strip
    variable contact_width
    variable contact_inset
    variable pad_metal
    variable layers
    lassign $frame - w
    set widen [expr {$source_metal eq "" ? 0.0 : ($source_metal - $strip) / 2.0}]
    set gates [llength $row]
    set index 0
    foreach terminal [strip_terminals $row] {
        set sx1 [expr {$index == 0 ? $x0 : $x0 + [lindex $spans $index-1 1]}]
        set sx2 [expr {$sx1 + $strip}]
        set centre [expr {($sx1 + $sx2) / 2.0}]
        paint $frame [dict get $layers $kind contact] [expr {$centre - $contact_width / 2.0}] $contact_inset \
            [expr {$centre + $contact_width / 2.0}] [expr {$w - $contact_inset}]
        if {$terminal eq "S"} {
            set between [expr {$index > 0 && $index < $gates && [lindex $row $index-1] ne "D" && [lindex $row $index] ne "D"}]
            set reach [expr {$between ? $widen : 0.0}]
            paint $frame metal1 [expr {$sx1 - $reach}] [expr {-[lindex $pad_metal 1]}] [expr {$sx2 + $reach}] [expr {$w - 0.02}]
        } else {
            paint $frame metal1 $sx1 0.02 $sx2 [expr {$w - 0.02}]
            set bus [dict get $buses [dict get $net_of $terminal]]
            set u [dict get $bus u]
            paint $frame via1 $sx1 $u $sx2 [expr {$u + [dict get $bus width]}]
        }
        incr index
    }
}

# ROW STACK
# Places the rows from y = 0 up, every other one flipped. Two rows whose gate sides face each other share one
# Metal1 rail where each has one gate net and it is the same. Returns each row's y, flip and gate reach, and the
# top of the stack.
proc ankerbias::mos::stack {rows net_of w} {
    variable pad_metal
    variable shared_gate_gap
    variable row_gap
    variable rail
    set count [llength $rows]
    set gates [lmap row $rows {gate_nets $row $net_of}]
    set reach [lmap nets $gates {gate_reach [llength $nets]}]
    set shared {}
    for {set index 0} {$index + 1 < $count} {incr index 2} {
        set nets [lindex $gates $index]
        if {[llength $nets] == 1 && $nets eq [lindex $gates $index+1]} {
            lappend shared $index
            lset reach $index [expr {$shared_gate_gap - [lindex $pad_metal 0]}]
            lset reach $index+1 [lindex $reach $index]
        }
    }

    set placed {}
    set y [source_reach]
    for {set index 0} {$index < $count} {incr index} {
        set flip [expr {$index % 2}]
        lappend placed [list $y $flip [lindex $reach $index]]
        if {$index == $count - 1} {
            break
        }
        if {$flip} {
            set gap [expr {2 * [source_reach] - $rail}]
        } elseif {$index in $shared} {
            set gap $shared_gate_gap
        } else {
            set gap [expr {[lindex $reach $index] + $row_gap + [lindex $reach $index+1]}]
        }
        set y [expr {$y + $w + $gap}]
    }
    lassign [lindex $placed end] y flip last
    return [list $placed [expr {$y + $w + ($flip ? [source_reach] : $last)}]]
}

# STRAPS
# The width of each strap: strap, or the net's own width from wider
proc ankerbias::mos::strap_widths {order strap {wider {}}} {
    set widths [dict create]
    foreach net $order {
        dict set widths $net [expr {[dict exists $wider $net] ? [dict get $wider $net] : $strap}]
    }
    return $widths
}

# The left edge of each strap from the middle of the rows, the straps space apart
proc ankerbias::mos::strap_offsets {order widths space} {
    set across [expr {([llength $order] - 1) * $space}]
    foreach net $order {
        set across [expr {$across + [dict get $widths $net]}]
    }
    set x [expr {round(-$across / 2.0 / 0.005) * 0.005}]
    set offsets [dict create]
    foreach net $order {
        dict set offsets $net $x
        set x [expr {$x + [dict get $widths $net] + $space}]
    }
    return $offsets
}

# Whether the straps, centred on a row, stay over it and land on its gate rail. Returns what is wrong, or "".
proc ankerbias::mos::strap_fit {row l net_of order widths space {dummy_l ""}} {
    lassign [gate_spans $row $l $dummy_l] spans length
    set half [expr {$length / 2.0}]
    set offsets [strap_offsets $order $widths $space]
    set first [dict get $offsets [lindex $order 0]]
    set last [expr {[dict get $offsets [lindex $order end]] + [dict get $widths [lindex $order end]]}]
    if {$first < -$half - 1e-9 || $last > $half + 1e-9} {
        set long [format %.2f [expr {2 * $half}]]
        set sizes [lsort -unique -real [dict values $widths]]
        if {[llength $sizes] == 1} {
            set strap [lindex [dict values $widths] 0]
            return "is $long um long, too short for [llength $order] straps of $strap um at [expr {$strap + $space}] um"
        }
        return "is $long um long, too short for its straps, [format %.2f [expr {$last - $first}]] um across"
    }
    set gates [gate_nets $row $net_of]
    if {[llength $gates] != 1} {
        return ""
    }
    set active [lsearch -all -not -exact $row D]
    set rail1 [expr {-$half + [lindex $spans [lindex $active 0] 0] + 0.02}]
    set rail2 [expr {-$half + [lindex $spans [lindex $active end] 1] - 0.02}]
    set x [dict get $offsets [lindex $gates 0]]
    if {$x < $rail1 - 1e-9 || $x + [dict get $widths [lindex $gates 0]] > $rail2 + 1e-9} {
        return "has its gate rail from [format %.3f $rail1] to [format %.3f $rail2] um about its middle, which misses the strap of [lindex $gates 0]"
    }
    return ""
}

# One Metal3 strap a net across every row, side by side about the middle of the rows. Each lands on its net's
# drain bus with a via2, and on its net's source or gate rail with a via1 and via2.
proc ankerbias::mos::straps {order drawn net_of x_mid y1 y2 widths space} {
    set terminals [dict create]
    set offsets [strap_offsets $order $widths $space]
    foreach net $order {
        set x [expr {$x_mid + [dict get $offsets $net]}]
        set sx2 [expr {$x + [dict get $widths $net]}]
        ankerbias::rect metal3 $x $y1 $sx2 $y2
        dict set terminals $net [list $x $y1 $sx2 $y2]
        foreach row $drawn {
            if {[dict exists $row drains $net]} {
                lassign [dict get $row drains $net] - by1 - by2
                ankerbias::rect via2 $x $by1 $sx2 $by2
            }
            if {[dict get $net_of S] eq $net} {
                lassign [dict get $row source] - by1 - by2
                ankerbias::via_stack 1 3 $x $by1 $sx2 $by2
            }
            if {[dict exists $row gates $net]} {
                lassign [dict get $row gates $net] gx1 by1 gx2 by2
                if {[dict size [dict get $row gates]] == 1} {
                    # In the middle of the rail, clear of the drain bus below it
                    set middle [expr {($by1 + $by2) / 2.0}]
                    ankerbias::via_stack 1 3 $x [expr {$middle - 0.15}] $sx2 [expr {$middle + 0.15}]
                } else {
                    ankerbias::rect via2 $x $by1 $sx2 $by2
                }
            }
        }
    }
    return $terminals
}

# MIRROR
# Draws the rows, their buses and straps inside a well-tie ring whose outer lower left corner is at origin.
# Returns the strap of each net (Metal3), the ring's outer box, every finger with its device letter and box, and
# for each row, bottom row first, its drain buses by net (Metal2) and its source rail (Metal1).
proc ankerbias::mos_mirror_draw {params} {
    set kind [dict get $params kind]
    set w [dict get $params w]
    set l [dict get $params l]
    set rows [dict get $params rows]
    set letters [lsort [dict keys [dict get $params ratio]]]
    lassign [dict get $params origin] ox oy
    set net_of [mos::net_map $letters [dict get $params nets]]
    set order [dict get $params straps]
    if {$order eq ""} {
        set order [lsort -unique [dict values $net_of]]
    }

    set length 0.0
    foreach row $rows {
        set length [expr {max($length, [lindex [mos::gate_spans $row $l] 1])}]
    }
    lassign [mos::stack $rows $net_of $w] placed top

    # The ring's outer corner lands on origin
    set clearance $mos::ring_clearance
    set dx [expr {$ox + $mos::ring_width + $clearance}]
    set dy [expr {$oy + $mos::ring_width + $clearance}]
    set inner [list [expr {$dx - $clearance}] [expr {$dy - $clearance}] [expr {$dx + $length + $clearance}] \
        [expr {$dy + $top + $clearance}]]

    set drawn {}
    set fingers {}
    foreach row $rows spot $placed {
        lassign $spot y flip reach
        set x0 [expr {$dx + ($length - [lindex [mos::gate_spans $row $l] 1]) / 2.0}]
        set part [mos::row $kind $w $l $row $net_of $x0 [expr {$dy + $y}] $flip $reach]
        lappend drawn $part
        lappend fingers {*}[dict get $part fingers]

        # The source rail runs on into the ring
        lassign [dict get $part source] - ry1 - ry2
        ankerbias::rect metal1 [expr {[lindex $inner 0] - 0.5}] $ry1 [expr {[lindex $inner 2] + 0.5}] $ry2
    }
    set widths [mos::strap_widths $order [dict get $params strap] [dict get $params strap_widths]]
    set terminals [mos::straps $order $drawn $net_of [expr {$dx + $length / 2.0}] $dy [expr {$dy + $top}] \
        $widths $mos::strap_space]

    set ring [guard_ring [list box $inner kind [dict get $mos::layers $kind ring] width $mos::ring_width]]
    set buses [lmap part $drawn {dict get $part drains}]
    set rails [lmap part $drawn {dict get $part source}]
    return [dict create nets $terminals ring [dict get $ring outer] fingers $fingers buses $buses rails $rails]
}

proc ankerbias::mos_mirror {params} {
    return [mos_mirror_draw [mos_mirror_check $params]]
}

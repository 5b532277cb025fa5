# SINGLE DEVICES
# Lone sg13_hv devices, each a row of its fingers between two dummies, drawn with mos_mirror's row and straps and
# sharing one well-tie ring on the bulk net. Devices stand side by side in lines, lines one above the other.
namespace eval ankerbias::mos {
    variable device_gap 1.2
    variable line_gap 0.6
    variable device_strap_space 0.4
}

proc ankerbias::mos_devices_defaults {} {
    return {kind nmos bulk {} devices {{name M w 2.0 l 1.0 fingers 2 nets {D D G G S S}}} lines {} origin {0 0}}
}

proc ankerbias::mos_devices_check {params} {
    set params [merge mos_devices [mos_devices_defaults] $params]

    set kind [dict get $params kind]
    if {![dict exists $mos::layers $kind]} {
        error "mos_devices: kind must be nmos or pmos, got \"$kind\""
    }
    if {[dict get $params bulk] eq ""} {
        dict set params bulk [expr {$kind eq "nmos" ? "GND" : "VDD"}]
    }
    set bulk [dict get $params bulk]
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $bulk]} {
        error "mos_devices: bulk \"$bulk\" is no net name"
    }
    set min_l [dict get $mos::layers $kind min_l]

    # Each device
    set devices [dict get $params devices]
    if {[catch {llength $devices}] || [llength $devices] == 0} {
        error "mos_devices: devices must be a list of device dicts, got \"$devices\""
    }
    set names {}
    set checked {}
    foreach device $devices {
        if {[catch {dict size $device}] || ![dict exists $device name]} {
            error "mos_devices: each device must be a dict with a name, got \"$device\""
        }
        set name [dict get $device name]
        if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]} {
            error "mos_devices: device name \"$name\" is no instance name"
        }
        if {$name in $names} {
            error "mos_devices: device $name is given twice"
        }
        lappend names $name
        set what "mos_devices: device $name"
        set device [merge $what {name {} w {} l {} dummy_l {} fingers 1 nets {} strap 0.5 rail 0.6 source_metal {}
            rail_metal2 0} $device]
        size $what $device w $mos::min_w " for sg13_hv_$kind"
        size $what $device l $min_l " for sg13_hv_$kind"
        if {[dict get $device dummy_l] eq ""} {
            dict set device dummy_l [dict get $device l]
        }
        size $what $device dummy_l $min_l " for sg13_hv_$kind"
        if {[dict get $device dummy_l] > [dict get $device l] + 1e-9} {
            error "$what: dummy_l must be at most l ([dict get $device l] um), got [dict get $device dummy_l]"
        }
        size $what $device strap $mos::strap_least
        size $what $device rail $mos::rail
        integer $what $device rail_metal2 0 1
        # Metal1 over a source strip between two fingers may reach over both gates, to the Metal1 space from the
        # drain strips beyond them
        if {[dict get $device source_metal] eq ""} {
            dict set device source_metal $mos::strip
        }
        size $what $device source_metal $mos::strip
        set most [expr {$mos::strip + 2 * ([dict get $device l] - $mos::metal1_space)}]
        if {[dict get $device source_metal] > $most + 1e-9} {
            error "$what: source_metal must be at most [format %.2f $most] um at l [dict get $device l] um, got [dict get $device source_metal]"
        }
        integer $what $device fingers 1
        set nets [dict get $device nets]
        if {[catch {dict size $nets}] || [lsort [dict keys $nets]] ne {D G S}} {
            error "mos_devices: device $name: nets must give D, G and S, got \"$nets\""
        }
        dict for {terminal net} $nets {
            if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $net]} {
                error "mos_devices: device $name: nets gives $terminal the name \"$net\", which is no net name"
            }
        }

        set strap [dict get $device strap]
        set order [mos::device_straps $nets]
        set problem [mos::strap_fit [mos::device_pattern [dict get $device fingers]] [dict get $device l] \
            [mos::device_nets $nets] $order [mos::strap_widths $order $strap] $mos::device_strap_space \
            [dict get $device dummy_l]]
        if {$problem ne ""} {
            error "mos_devices: device $name $problem"
        }
        lappend checked $device
    }
    dict set params devices $checked

    # Lines name every device once
    set lines [dict get $params lines]
    if {$lines eq ""} {
        set lines [list $names]
    }
    if {[catch {llength [concat {*}$lines]}] || [lsort [concat {*}$lines]] ne [lsort $names]} {
        error "mos_devices: lines must name each device once ([join $names {, }]), got \"$lines\""
    }
    dict set params lines $lines

    # A device with its source on the bulk reaches the ring through its neighbours' source rails
    set table [mos::device_table $checked]
    foreach line $lines {
        set on_bulk [lmap name $line {expr {[dict get $table $name nets S] eq $bulk}}]
        set count [llength $line]
        for {set index 0} {$index < $count} {incr index} {
            if {![lindex $on_bulk $index]} {
                continue
            }
            set left [expr {$index == 0 || [lsearch -exact [lrange $on_bulk 0 $index-1] 0] < 0}]
            set right [expr {$index == $count - 1 || [lsearch -exact [lrange $on_bulk $index+1 end] 0] < 0}]
            if {!$left && !$right} {
                error "mos_devices: device [lindex $line $index] has its source on $bulk, so it must stand at the end of its line or beside such a device"
            }
        }
    }

    point mos_devices $params origin
    return $params
}

# The checked devices by name
proc ankerbias::mos::device_table {devices} {
    set table [dict create]
    foreach device $devices {
        dict set table [dict get $device name] $device
    }
    return $table
}

proc ankerbias::mos::device_nets {nets} {
    return [dict create S [dict get $nets S] GA [dict get $nets G] DA [dict get $nets D]]
}

# D, G and S, each net once, so that the gate strap stands in the middle
proc ankerbias::mos::device_straps {nets} {
    set order {}
    foreach terminal {D G S} {
        if {[dict get $nets $terminal] ni $order} {
            lappend order [dict get $nets $terminal]
        }
    }
    return $order
}

proc ankerbias::mos::device_pattern {fingers} {
    return [list D {*}[lrepeat $fingers A] D]
}

# Draws the lines inside a ring whose outer lower left corner is at origin. Returns for each device the Metal3
# strap of its D, G and S, its drain bus (Metal2), source rail (Metal1) and fingers, and the ring's outer box.
proc ankerbias::mos_devices_draw {params} {
    set kind [dict get $params kind]
    set bulk [dict get $params bulk]
    set table [mos::device_table [dict get $params devices]]
    lassign [dict get $params origin] ox oy
    set clearance $mos::ring_clearance
    set gate_reach [mos::gate_reach 1]

    # Line and device positions, from the ring's inner corner. The diffusions of a line stand on one y, below
    # which the widest source rail of the line reaches.
    set spots [dict create]
    set y 0.0
    set width 0.0
    foreach line [dict get $params lines] {
        set reach 0.0
        foreach name $line {
            set reach [expr {max($reach, [mos::source_reach [dict get $table $name rail]])}]
        }
        set y [expr {$y + $reach}]
        set x 0.0
        set tallest 0.0
        foreach name $line {
            set device [dict get $table $name]
            set length [lindex [mos::gate_spans [mos::device_pattern [dict get $device fingers]] [dict get $device l] \
                [dict get $device dummy_l]] 1]
            dict set spots $name [list $x $y $length $device]
            set x [expr {$x + $length + $mos::device_gap}]
            set tallest [expr {max($tallest, [dict get $device w])}]
        }
        set width [expr {max($width, $x - $mos::device_gap)}]
        set top [expr {$y + $tallest + $gate_reach}]
        set y [expr {$top + $mos::line_gap}]
    }

    set dx [expr {$ox + $mos::ring_width + $clearance}]
    set dy [expr {$oy + $mos::ring_width + $clearance}]
    set inner [list [expr {$dx - $clearance}] [expr {$dy - $clearance}] [expr {$dx + $width + $clearance}] \
        [expr {$dy + $top + $clearance}]]

    # Rows and straps
    set result [dict create]
    set rails [dict create]
    dict for {name spot} $spots {
        lassign $spot x y length device
        set nets [dict get $device nets]
        set net_of [mos::device_nets $nets]
        set row [mos::row $kind [dict get $device w] [dict get $device l] [mos::device_pattern [dict get $device fingers]] \
            $net_of [expr {$dx + $x}] [expr {$dy + $y}] 0 $gate_reach [dict get $device dummy_l] [dict get $device rail] \
            [dict get $device source_metal] [dict get $device rail_metal2]]
        set strap [dict get $device strap]
        set order [mos::device_straps $nets]
        set rx1 [expr {$dx + $x}]
        lassign [dict get $row source] - ry1 - ry2
        set boxes [mos::straps $order [list $row] $net_of [expr {$rx1 + $length / 2.0}] $ry1 \
            [expr {$dy + $y + [dict get $device w] + $gate_reach}] [mos::strap_widths $order $strap] $mos::device_strap_space]
        dict set result $name [dict create D [dict get $boxes [dict get $nets D]] G [dict get $boxes [dict get $nets G]] \
            S [dict get $boxes [dict get $nets S]] bus [dict get $row drains [dict get $nets D]] \
            rail [dict get $row source] fingers [dict get $row fingers]]
        if {[dict get $nets S] eq $bulk} {
            dict set rails $name [list $rx1 $ry1 [expr {$rx1 + $length}] $ry2]
        }
    }

    # Source rails on the bulk run on to the neighbour or the ring
    foreach line [dict get $params lines] {
        set count [llength $line]
        for {set index 0} {$index < $count} {incr index} {
            set name [lindex $line $index]
            if {![dict exists $rails $name]} {
                continue
            }
            lassign [dict get $rails $name] x1 y1 x2 y2
            if {$index == 0} {
                set x1 [expr {[lindex $inner 0] - 0.5}]
            }
            if {$index == $count - 1} {
                set x2 [expr {[lindex $inner 2] + 0.5}]
            } elseif {[dict exists $rails [lindex $line $index+1]]} {
                set x2 [lindex [dict get $rails [lindex $line $index+1]] 0]
            }
            ankerbias::rect metal1 $x1 $y1 $x2 $y2
        }
    }

    set ring [guard_ring [list box $inner kind [dict get $mos::layers $kind ring] width $mos::ring_width]]
    return [dict create devices $result ring [dict get $ring outer] sides [dict get $ring sides]]
}

proc ankerbias::mos_devices {params} {
    return [mos_devices_draw [mos_devices_check $params]]
}

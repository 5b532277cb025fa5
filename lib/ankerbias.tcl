namespace eval ankerbias {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable kit_gds [file join $root build gds kit]
    # The kit's drawing grid in um
    variable grid 0.005
}

# PAINTING
proc ankerbias::um {value} {
    return [format %.3fum $value]
}

proc ankerbias::rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# Names a net at the centre of metal that is already drawn, without making it a port, so that probes and
# faulted copies find the schematic's name.
proc ankerbias::net_label {name layer x1 y1 x2 y2} {
    set x [expr {($x1 + $x2) / 2.0}]
    set y [expr {($y1 + $y2) / 2.0}]
    box values [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $name c $layer
}

# Labels a port at the centre of metal that is already drawn. port make runs at global level, because
# inside a namespace it fails with an empty message.
proc ankerbias::pin {name layer x1 y1 x2 y2} {
    net_label $name $layer $x1 $y1 $x2 $y2
    uplevel #0 {port make}
}

# Kit devices come in as read-only GDS cells, because Magic's own npn generator writes GDS that the kit's deck refuses.
proc ankerbias::kit_cell {cell gds} {
    variable kit_gds
    if {[cellname list exists $cell] ne "0"} {
        return $cell
    }
    set file [file join $kit_gds $gds]
    if {![file readable $file]} {
        error "ankerbias: kit cell $cell needs $file, built by make"
    }
    gds readonly true
    gds read $file
    if {[cellname list exists $cell] eq "0"} {
        error "ankerbias: $file holds no cell $cell"
    }
    return $cell
}

# Makes a kit PCell of the given size (rppd or cmim) into build/gds/kit through lib/kit_devices.py, once, and
# reads it in. Returns the cell's name and the boxes that the script wrote beside it (extent, and rppd's end1 and
# end2 or cmim's mim, bottom and top), in um from the cell's origin.
proc ankerbias::kit_variant {device w l} {
    variable kit_gds
    variable root
    set cell [string map {. p} [format %s_w%.3f_l%.3f $device $w $l]]
    set gds [file join $kit_gds $cell.gds]
    set boxes [file join $kit_gds $cell.txt]
    if {![file readable $gds] || ![file readable $boxes]} {
        # Written under a name of this process and renamed, so that builds running side by side never read half a file
        set part [file join $kit_gds $cell.[pid]]
        file mkdir $kit_gds
        set klayout_path [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech klayout]
        if {[catch {exec env KLAYOUT_PATH=$klayout_path klayout -zz -r [file join $root lib kit_devices.py] \
                -rd device=$device -rd w=$w -rd l=$l -rd cell=$cell -rd out=$part.gds < /dev/null 2>@1} message]} {
            error "ankerbias: the kit's $device PCell of w $w l $l could not be made: $message"
        }
        file rename -force $part.txt $boxes
        file rename -force $part.gds $gds
    }
    set handle [open $boxes]
    set result [dict create cell $cell]
    foreach line [split [string trim [read $handle]] "\n"] {
        if {[llength $line] != 5} {
            close $handle
            error "ankerbias: unreadable line \"$line\" in $boxes"
        }
        dict set result [lindex $line 0] [lrange $line 1 end]
    }
    close $handle
    kit_cell $cell $cell.gds
    return $result
}

# Places a read-in kit cell with its origin at x y, under the instance name given.
proc ankerbias::place {cell name x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $cell child 0 0 parent [um $x] [um $y]
    identify $name
}

# Paints the vias from metal layer "from" up to metal layer "to" (1 to 5) over one box, with the metals between.
proc ankerbias::via_stack {from to x1 y1 x2 y2} {
    for {set level $from} {$level < $to} {incr level} {
        rect via$level $x1 $y1 $x2 $y2
    }
}

# ROUTING
# Joins a vertical Metal3 strap to a Metal4 track that crosses it at y: the strap runs on to the track where it
# ends short of it, and a via3 fills the crossing. Returns the strap's x1 and x2.
proc ankerbias::tap {strap y {width 0.4}} {
    lassign $strap x1 y1 x2 y2
    set h [expr {$width / 2.0}]
    rect metal3 $x1 [expr {min($y1, $y - $h)}] $x2 [expr {max($y2, $y + $h)}]
    rect via3 $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
    return [list $x1 $x2]
}

# A horizontal Metal4 track at y over every strap given, each tapped. It reaches from the first strap to the last,
# and on to x1 or x2 where one is given ("" for none).
proc ankerbias::track {y x1 x2 straps {width 0.4}} {
    set ends [lsearch -all -inline -not -exact [list $x1 $x2] {}]
    foreach strap $straps {
        lappend ends {*}[tap $strap $y $width]
    }
    if {[llength $ends] < 2} {
        error "ankerbias::track: the track at y $y has nothing to run between"
    }
    set h [expr {$width / 2.0}]
    rect metal4 [tcl::mathfunc::min {*}$ends] [expr {$y - $h}] [tcl::mathfunc::max {*}$ends] [expr {$y + $h}]
}

# Writes the top cell to the file in the global out, which tests set, or else to build/gds/CELL.gds.
proc ankerbias::write_cell {cell} {
    set file [expr {[info exists ::out] ? $::out : "build/gds/$cell.gds"}]
    select top cell
    file mkdir [file dirname $file]
    gds write $file
}

# PARAMETER CHECKS
proc ankerbias::merge {generator defaults params} {
    if {[catch {dict size $params}]} {
        error "$generator: parameters must be a dict, got \"$params\""
    }
    dict for {key value} $params {
        if {![dict exists $defaults $key]} {
            error "$generator: unknown parameter $key"
        }
    }
    return [dict merge $defaults $params]
}

proc ankerbias::integer {generator params key min {max ""}} {
    set value [dict get $params $key]
    if {![string is entier -strict $value]} {
        error "$generator: $key must be an integer, got \"$value\""
    }
    if {$value < $min} {
        error "$generator: $key must be at least $min, got $value"
    }
    if {$max ne "" && $value > $max} {
        error "$generator: $key must be at most $max, got $value"
    }
    return $value
}

proc ankerbias::number {generator params key} {
    set value [dict get $params $key]
    if {![string is double -strict $value]} {
        error "$generator: $key must be a number, got \"$value\""
    }
    return $value
}

proc ankerbias::on_grid {value} {
    variable grid
    set steps [expr {$value / $grid}]
    return [expr {abs($steps - round($steps)) < 1e-6}]
}

# A drawn size in um: a number, at least the least given, on the kit's grid. The text names what sets the least.
proc ankerbias::size {generator params key least {what ""}} {
    variable grid
    set value [number $generator $params $key]
    if {$value < $least - 1e-9} {
        error "$generator: $key must be at least $least um$what, got $value"
    }
    if {![on_grid $value]} {
        error "$generator: $key must be on the $grid um grid, got $value"
    }
    return $value
}

proc ankerbias::point {generator params key} {
    set value [dict get $params $key]
    if {[catch {llength $value} size] || $size != 2 || ![string is double -strict [lindex $value 0]]
            || ![string is double -strict [lindex $value 1]]} {
        error "$generator: $key must be two numbers x y, got \"$value\""
    }
    return $value
}

foreach part {guard_ring npn_array npn_array_rf mos_mirror mos_devices rppd_resistor cmim_array} {
    source [file join [file dirname [file normalize [info script]]] $part.tcl]
}
unset part

package provide ankerbias 0.1

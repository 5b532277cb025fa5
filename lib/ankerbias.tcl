namespace eval ankerbias {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable kit_gds [file join $root build gds kit]
}

# PAINTING
proc ankerbias::um {value} {
    return [format %.3fum $value]
}

proc ankerbias::rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# Labels a port at the centre of metal that is already drawn. port make runs at global level, because
# inside a namespace it fails with an empty message.
proc ankerbias::pin {name layer x1 y1 x2 y2} {
    set x [expr {($x1 + $x2) / 2.0}]
    set y [expr {($y1 + $y2) / 2.0}]
    box values [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $name c $layer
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

proc ankerbias::point {generator params key} {
    set value [dict get $params $key]
    if {[catch {llength $value} size] || $size != 2 || ![string is double -strict [lindex $value 0]]
            || ![string is double -strict [lindex $value 1]]} {
        error "$generator: $key must be two numbers x y, got \"$value\""
    }
    return $value
}

foreach part {guard_ring npn_array mos_mirror} {
    source [file join [file dirname [file normalize [info script]]] $part.tcl]
}
unset part

package provide ankerbias 0.1

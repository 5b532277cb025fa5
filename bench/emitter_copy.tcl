# A copy of the block's extracted netlist whose emitter paths are lib/emitter_return.py's network instead of Magic's:
#
#   tclsh bench/emitter_copy.tcl EXTRACTED NETWORK OUT [--nodes FILE]
#
# Magic joins every npn13G2 terminal at its net's root, so its wiring of the emitters, of QR's middle EM and of the
# return from the resistors' far heads to GND is replaced, not added to. Every wiring resistor (Rw) of the nets of
# the units' emitters, ER and EM goes, and their other pieces join the unit's emitter (EM's join QR's first middle
# head); only capacitors hang on them. The far heads leave Magic's GND pieces for the return network, whose tap is
# the port GND. Magic's GND stays as it was for every other device, and its pieces of the return then carry no
# current, since the return meets the rest of GND only at the star. The network's heads are the Metal1 over the
# contacts, so the array's rppd lines lose postsim=1 and the kit's model gives each head its contact resistance.
# --nodes writes each unit's emitter, head and far node in the original netlist and in the copy, for probes.
proc fail {message} {
    puts stderr "emitter_copy: $message"
    exit 1
}

set nodes_file ""
set paths {}
for {set index 0} {$index < [llength $argv]} {incr index} {
    set argument [lindex $argv $index]
    if {$argument eq "--nodes"} {
        incr index
        if {$index >= [llength $argv]} {
            fail "--nodes takes a file"
        }
        set nodes_file [lindex $argv $index]
    } elseif {[string match -* $argument]} {
        fail "unknown option $argument"
    } else {
        lappend paths $argument
    }
}
if {[llength $paths] != 3} {
    fail "usage: tclsh bench/emitter_copy.tcl EXTRACTED NETWORK OUT \[--nodes FILE\]"
}
lassign $paths extracted network_path out

source [file join [file dirname [file normalize [info script]]] figure.tcl]

proc read_lines {path what} {
    if {[catch {text_read_named $path $what} text]} {
        fail $text
    }
    return [split [string trimright $text \n] \n]
}

proc net_base {node} {
    regsub {__.*$} $node {} node
    return [string tolower $node]
}

# NETWORK
set number_pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
set elements {}
set line_number 0
foreach line [read_lines $network_path network] {
    incr line_number
    set fields [regexp -all -inline {\S+} $line]
    if {$fields eq "" || [string index [lindex $fields 0] 0] eq "#"} {
        continue
    }
    switch -- [lindex $fields 0] {
        R {
            if {[llength $fields] != 5 || ![regexp $number_pattern [lindex $fields 4]] || [lindex $fields 4] <= 0} {
                fail "$network_path line $line_number: not R GROUP NODE NODE OHM with a positive value: $line"
            }
            lappend elements [lrange $fields 1 end]
        }
        path {}
        default {
            fail "$network_path line $line_number: unparsed line: $line"
        }
    }
}
if {![llength $elements]} {
    fail "$network_path holds no resistor"
}
set ports [dict create]
foreach element $elements {
    foreach node [lrange $element 1 2] {
        if {![regexp {^[A-Za-z]+[0-9]*\.[0-9]+$} $node]} {
            dict set ports $node 1
        }
    }
}
set units {}
foreach port [dict keys $ports] {
    if {[regexp {^Q([0-9]+)\.emitter$} $port -> unit]} {
        lappend units [scan $unit %d]
    }
}
set units [lsort -integer $units]
if {![llength $units] || [lindex $units end] != [llength $units] - 1} {
    fail "$network_path: the output units' emitters are not Q0 to Q[expr {[llength $units] - 1}]"
}
set wanted {QR.emitter QR.a.head QR.b.head QR.a.middle QR.b.middle QR.c.middle QR.d.middle QR.c.far QR.d.far tap}
foreach unit $units {
    lappend wanted Q$unit.emitter Q$unit.head Q$unit.far
}
foreach port $wanted {
    if {![dict exists $ports $port]} {
        fail "$network_path: no resistor reaches port $port"
    }
}
foreach port [dict keys $ports] {
    if {$port ni $wanted} {
        fail "$network_path: unknown port $port"
    }
}

# EXTRACTED NETLIST
# Instance lines: name, nodes and model, parameters after the model
proc instance {line} {
    set fields [regexp -all -inline {\S+} $line]
    set end [llength $fields]
    while {$end > 1 && [string first = [lindex $fields [expr {$end - 1}]]] >= 0} {
        incr end -1
    }
    return [list [lindex $fields 0] [lrange $fields 1 end-[expr {[llength $fields] - $end + 1}]] \
        [string tolower [lindex $fields [expr {$end - 1}]]] [lrange $fields $end end]]
}

set lines [read_lines $extracted "extracted netlist"]
set subckt -1
set ends -1
set transistors [dict create]
set resistors {}
set taken [dict create]
for {set index 0} {$index < [llength $lines]} {incr index} {
    set line [lindex $lines $index]
    foreach token [regexp -all -inline {[^\s=]+} $line] {
        dict set taken [string tolower $token] 1
    }
    if {[string match +* $line]} {
        fail "$extracted line [expr {$index + 1}]: a continuation line, which this writer does not read"
    }
    if {[regexp -nocase {^\.subckt\s} $line]} {
        set subckt $index
        set subckt_ports [lrange [regexp -all -inline {\S+} $line] 2 end]
    } elseif {[regexp -nocase {^\.ends\M} $line] && $ends < 0} {
        set ends $index
    } elseif {[regexp -nocase {^X} $line]} {
        lassign [instance $line] name nodes model
        if {$model eq "npn13g2"} {
            if {[llength $nodes] != 4} {
                fail "$extracted line [expr {$index + 1}]: $name has [llength $nodes] nodes, not C, B, E and substrate"
            }
            dict set transistors [string toupper $name] [lindex $nodes 2]
        } elseif {$model eq "rppd"} {
            if {[llength $nodes] != 3} {
                fail "$extracted line [expr {$index + 1}]: rppd $name has [llength $nodes] nodes"
            }
            lappend resistors [list $index $name {*}$nodes]
        }
    }
}
if {$subckt < 0 || $ends < $subckt} {
    fail "$extracted: no .subckt and .ends"
}
if {"GND" ni $subckt_ports} {
    fail "$extracted: the subcircuit has no port GND for the tap"
}

# Devices on each emitter path, found through the transistors' emitters and the resistors on them
proc on_net {base} {
    global resistors
    set found {}
    foreach resistor $resistors {
        lassign $resistor index name first second
        if {[net_base $first] eq $base} {
            lappend found [list $index $name $first $second]
        } elseif {[net_base $second] eq $base} {
            lappend found [list $index $name $second $first]
        }
    }
    return $found
}

set found_units [lsort -dictionary [lsearch -all -inline -regexp [dict keys $transistors] {^XQ[0-9]+$}]]
set expected [lmap unit $units {format XQ%d $unit}]
if {$found_units ne $expected} {
    fail "$extracted: array units [join $found_units { }], the network has [join $expected { }]"
}
if {![dict exists $transistors XQR]} {
    fail "$extracted: no reference XQR"
}
# port name -> node in the copy; resistor line -> {terminal index, new node}
set map [dict create tap GND]
set moved [dict create]
set array_resistors {}
set far_nodes [dict create]
set emitter_nets {}
foreach unit $units {
    set emitter [dict get $transistors XQ$unit]
    set base [net_base $emitter]
    lappend emitter_nets $base
    set on [on_net $base]
    if {[llength $on] != 1} {
        fail "$extracted: [llength $on] rppd on XQ$unit's emitter net $base, expected one"
    }
    lassign [lindex $on 0] index name head far
    if {[net_base $far] ne "gnd"} {
        fail "$extracted: $name joins XQ$unit's emitter to $far, not to GND"
    }
    lappend array_resistors $index
    dict set map Q$unit.emitter $emitter
    dict set map Q$unit.head $head
    dict set map Q$unit.far ret_q${unit}_far
    dict set moved $index [list $far ret_q${unit}_far]
    dict set far_nodes Q$unit $far
}

# QR: two segments from ER to EM and two from EM to GND. The two of a pair are the same device, so which instance
# takes which drawn segment does not change a run without mismatch.
set emitter [dict get $transistors XQR]
set base [net_base $emitter]
lappend emitter_nets $base
set first_pair [on_net $base]
if {[llength $first_pair] != 2} {
    fail "$extracted: [llength $first_pair] rppd on XQR's emitter net $base, expected two"
}
set middle [net_base [lindex $first_pair 0 3]]
if {[net_base [lindex $first_pair 1 3]] ne $middle || $middle in [concat $emitter_nets gnd]} {
    fail "$extracted: XQR's first pair does not end on one middle net"
}
set second_pair {}
foreach resistor [on_net $middle] {
    if {[net_base [lindex $resistor 3]] eq "gnd"} {
        lappend second_pair $resistor
    } elseif {[net_base [lindex $resistor 3]] ne $base} {
        fail "$extracted: [lindex $resistor 1] joins $middle to [lindex $resistor 3]"
    }
}
if {[llength $second_pair] != 2} {
    fail "$extracted: [llength $second_pair] rppd from $middle to GND, expected QR's second pair of two"
}
dict set map QR.emitter $emitter
foreach letter {a b} resistor $first_pair {
    lappend array_resistors [lindex $resistor 0]
    dict set map QR.$letter.head [lindex $resistor 2]
    dict set map QR.$letter.middle [lindex $resistor 3]
}
foreach letter {c d} resistor $second_pair {
    lassign $resistor index name head far
    lappend array_resistors $index
    dict set map QR.$letter.middle $head
    dict set map QR.$letter.far ret_qr_${letter}_far
    dict set moved $index [list $far ret_qr_${letter}_far]
    dict set far_nodes QR.$letter $far
}
set replaced_nets [concat $emitter_nets [list $middle]]

# Where the other pieces of the replaced nets go
set keep [dict create]
dict for {port node} $map {
    dict set keep $node 1
}
proc joined_to {node} {
    global replaced_nets transistors keep map units middle
    if {[dict exists $keep $node] || [net_base $node] ni $replaced_nets} {
        return $node
    }
    if {[net_base $node] eq $middle} {
        return [dict get $map QR.a.middle]
    }
    foreach unit [concat $units R] {
        set emitter [dict get $transistors XQ$unit]
        if {[net_base $node] eq [net_base $emitter]} {
            return $emitter
        }
    }
    return $node
}

# COPY
# Magic's resistors of the replaced nets go, the far heads move, the array's rppd lose postsim=1
set body {}
set removed 0
for {set index [expr {$subckt + 1}]} {$index < $ends} {incr index} {
    set line [lindex $lines $index]
    set fields [regexp -all -inline {\S+} $line]
    if {[regexp -nocase {^Rw} [lindex $fields 0]] && [llength $fields] >= 4
            && ([net_base [lindex $fields 1]] in $replaced_nets || [net_base [lindex $fields 2]] in $replaced_nets)} {
        incr removed
        continue
    }
    if {[dict exists $moved $index]} {
        lassign [dict get $moved $index] far new
        set at [expr {[lindex $fields 1] eq $far ? 1 : 2}]
        set fields [lreplace $fields $at $at $new]
    }
    if {$index in $array_resistors} {
        set at [lsearch -exact -nocase $fields postsim=1]
        if {$at < 0} {
            fail "$extracted line [expr {$index + 1}]: the array's rppd [lindex $fields 0] has no postsim=1"
        }
        set fields [lreplace $fields $at $at postsim=0]
    }
    if {[string index [lindex $fields 0] 0] ne "*"} {
        set fields [lmap field $fields {joined_to $field}]
    }
    lappend body $fields
}

# The network, its inner nodes named after their group
foreach name [list ret_gnd_0 rret0] {
    if {[dict exists $taken $name]} {
        fail "$extracted already holds a name $name, which the copy's nodes and resistors take"
    }
}
set number 0
foreach element $elements {
    lassign $element group first second resistance
    set terminals {}
    foreach node [list $first $second] {
        if {[dict exists $map $node]} {
            lappend terminals [dict get $map $node]
        } else {
            regexp {^(.*)\.([0-9]+)$} $node -> owner count
            lappend terminals [string tolower ret_[string map {. _} $owner]_$count]
        }
    }
    lappend body [list Rret$number {*}$terminals $resistance]
    incr number
}

set output [lrange $lines 0 $subckt]
lappend output "* emitter paths from $network_path by bench/emitter_copy.tcl: $removed of Magic's resistors of\
    [join $replaced_nets {, }] replaced by $number, far heads moved off GND"
foreach fields $body {
    lappend output [join $fields]
}
lappend output {*}[lrange $lines $ends end]
if {[catch {
    set channel [open $out w]
    puts $channel [join $output \n]
    close $channel
} message]} {
    fail "can't write $out: $message"
}
puts "emitter_copy: $out, $removed resistors of [join $replaced_nets {, }] replaced by $number from $network_path,\
    [dict size $moved] far heads moved off Magic's GND"

if {$nodes_file ne ""} {
    set rows {}
    foreach unit [concat $units R] {
        set name [expr {$unit eq "R" ? "QR" : "Q$unit"}]
        set emitter [dict get $map $name.emitter]
        if {$unit eq "R"} {
            set head [dict get $map QR.a.head]
            set far_old [dict get $far_nodes QR.c]
            set far_new [dict get $map QR.c.far]
        } else {
            set head [dict get $map $name.head]
            set far_old [dict get $far_nodes $name]
            set far_new [dict get $map $name.far]
        }
        lappend rows "$name $emitter $head $far_old $far_new"
    }
    if {[catch {
        set channel [open $nodes_file w]
        puts $channel "# UNIT EMITTER HEAD FAR_EXTRACTED FAR_COPY"
        puts $channel [join $rows \n]
        close $channel
    } message]} {
        fail "can't write $nodes_file: $message"
    }
}

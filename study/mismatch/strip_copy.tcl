proc fail {message} {
    puts stderr "strip_copy: $message"
    exit 1
}

# ARGUMENTS
set buses 1
set leads 1
set ground ""
set extracted 0
set inductance_scale 1.0
set half_length 14
set paths {}
set value_for ""
foreach argument $argv {
    if {$value_for ne ""} {
        if {![string is double -strict $argument] || $argument <= 0} {
            fail "$value_for takes a positive number, got \"$argument\""
        }
        set [dict get {--inductance-scale inductance_scale --half-length half_length} $value_for] $argument
        set value_for ""
        continue
    }
    if {$argument eq "--no-buses"} {
        set buses 0
    } elseif {$argument eq "--bare"} {
        set buses 0
        set leads 0
    } elseif {$argument eq "--no-stitches"} {
        set ground joins
    } elseif {$argument eq "--grounded-halves"} {
        set ground plates
    } elseif {$argument eq "--extracted"} {
        set extracted 1
    } elseif {$argument in {--inductance-scale --half-length}} {
        set value_for $argument
    } elseif {[string match -* $argument]} {
        fail "unknown option $argument"
    } else {
        lappend paths $argument
    }
}
if {$value_for ne ""} {
    fail "$value_for takes a positive number"
}
if {[llength $paths] != 3} {
    fail "usage: tclsh study/mismatch/strip_copy.tcl NETLIST TABLE OUT \[--no-buses | --bare\] \[--no-stitches | --grounded-halves\] \[--extracted\] \[--inductance-scale F\] \[--half-length L\]"
}
# The ground sheets go with the full set of pieces only
if {$ground eq ""} {
    set ground [expr {$buses ? "ladder" : "plates"}]
} elseif {!$buses} {
    fail "--no-stitches and --grounded-halves go with the full set of pieces, not with --no-buses or --bare"
}
lassign $paths schematic table out

source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] bench figure.tcl]

proc read_lines {path what} {
    if {[catch {text_read_named $path $what} text]} {
        fail $text
    }
    return [split [string trimright $text \n] \n]
}

# PARASITICS TABLE
set number_pattern {^\+?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
set table_lines [read_lines $table "parasitics table"]
set writer [string trim [lindex $table_lines 0]]
if {$writer eq ""} {
    fail "$table: the first line names no writer"
}
set pieces [dict create]
set short {}
set line_number 1
foreach line [lrange $table_lines 1 end] {
    incr line_number
    set line [string trim $line]
    if {$line eq "" || [string index $line 0] eq "#"} {
        continue
    }
    set fields [regexp -all -inline {\S+} $line]
    if {[llength $fields] < 3} {
        fail "$table line $line_number: not NAME R_OHM L_PH: $line"
    }
    lassign $fields name resistance inductance
    foreach {column value} [list R_OHM $resistance L_PH $inductance] {
        if {![regexp $number_pattern $value]} {
            fail "$table line $line_number: garbled $column of $name: $value"
        }
    }
    if {[dict exists $pieces $name]} {
        fail "$table line $line_number: $name is listed twice"
    }
    dict set pieces $name [list $resistance $inductance]
    if {"short" in [lrange $fields 3 end]} {
        lappend short $name
    }
}

# SCHEMATIC
proc instance_fields {line} {
    set fields [regexp -all -inline {\S+} $line]
    set model_index [llength $fields]
    while {$model_index > 1 && [string first = [lindex $fields [expr {$model_index - 1}]]] >= 0} {
        incr model_index -1
    }
    incr model_index -1
    return [list [lrange $fields 1 [expr {$model_index - 1}]] [lindex $fields $model_index]]
}

set lines [read_lines $schematic netlist]
set units [dict create]
set cap_lines {}
set subckt_index -1
set ends_index -1
set known_names [dict create]
for {set index 0} {$index < [llength $lines]} {incr index} {
    set line [lindex $lines $index]
    foreach token [regexp -all -inline {[^\s=]+} $line] {
        dict set known_names [string tolower $token] 1
    }
    set continued [string match +* [lindex $lines [expr {$index + 1}]]]
    if {[regexp -nocase {^\.subckt\s} $line]} {
        set subckt_index $index
        set ports [lrange [regexp -all -inline {\S+} $line] 2 end]
    } elseif {[regexp -nocase {^\.ends\M} $line]} {
        if {$ends_index < 0} {
            set ends_index $index
        }
    } elseif {[regexp -nocase {^XQ([0-9]+)\s} $line -> unit]} {
        set unit [scan $unit %d]
        if {[dict exists $units $unit]} {
            fail "$schematic line [expr {$index + 1}]: XQ$unit twice"
        }
        if {$continued} {
            fail "$schematic line [expr {$index + 2}]: XQ$unit runs onto a continuation line"
        }
        set nodes [lindex [instance_fields $line] 0]
        if {[llength $nodes] != 4} {
            fail "$schematic line [expr {$index + 1}]: XQ$unit has [llength $nodes] nodes, not collector, base, emitter and substrate"
        }
        dict set units $unit [list $index $nodes]
    } elseif {[regexp -nocase {^X} $line] && [string equal -nocase [lindex [instance_fields $line] 1] cap_cmim]} {
        if {$continued} {
            fail "$schematic line [expr {$index + 2}]: a cap_cmim runs onto a continuation line"
        }
        set nodes [lindex [instance_fields $line] 0]
        if {[llength $nodes] != 2} {
            fail "$schematic line [expr {$index + 1}]: a cap_cmim without PLUS and MINUS: $line"
        }
        lappend cap_lines [list $index {*}$nodes]
    }
}
if {$subckt_index < 0 || $ends_index < 0} {
    fail "$schematic: no .subckt and .ends"
}
set count [dict size $units]
if {$count == 0} {
    fail "$schematic: no array units XQ0, XQ1 and so on"
}
if {$count % 2} {
    fail "$schematic: $count array units, which do not split about a centre column"
}

# Bypass caps: every cap_cmim whose top plate is a unit's emitter, in the netlist's order. Magic's resistance
# extraction splits a net into pieces NET__*, so a piece of the emitter counts as the emitter.
proc net_base {node} {
    regsub {__.*$} $node {} node
    return [string tolower $node]
}
set caps [dict create]
set cap_indices {}
for {set unit 0} {$unit < $count} {incr unit} {
    if {![dict exists $units $unit]} {
        fail "$schematic: no XQ$unit among $count array units"
    }
    set emitter [lindex [dict get $units $unit] 1 2]
    foreach cap $cap_lines {
        lassign $cap index plus minus
        if {[net_base $plus] eq [net_base $emitter]} {
            dict lappend caps $unit $index $minus
            lappend cap_indices $index
        }
    }
    if {![dict exists $caps $unit]} {
        fail "$schematic: no cap_cmim bypasses XQ$unit's emitter $emitter"
    }
}

# The ground sheets join the bottom plates of every bypass cap, so the ladder needs them on one net
set sheet [lindex [dict get $caps 0] 1]
dict for {unit found} $caps {
    foreach {index minus} $found {
        if {[net_base $minus] ne [net_base $sheet]} {
            fail "$schematic line [expr {$index + 1}]: the bypass cap of XQ$unit sits on $minus, not on the other caps' $sheet, so the ground sheets can't be modelled"
        }
    }
}
set cap_indices [lsort -integer $cap_indices]
set first_cap_index [lindex $cap_indices 0]

# In a schematic the caps come last, so the copy keeps every other device's mismatch draws. An extracted
# netlist is simulated without mismatch and lists its devices in any order.
if {!$extracted} {
    for {set index $first_cap_index} {$index < $ends_index} {incr index} {
        set line [lindex $lines $index]
        if {$index ni $cap_indices && [string trim $line] ne "" && ![string match {\**} $line]} {
            fail "$schematic line [expr {$index + 1}]: a line follows the bypass caps, which must come last: $line"
        }
    }
}
if {$buses} {
    lassign [lindex [dict get $units 0] 1] collector base
    for {set unit 1} {$unit < $count} {incr unit} {
        lassign [lindex [dict get $units $unit] 1] unit_collector unit_base
        if {![string equal -nocase $unit_collector $collector] || ![string equal -nocase $unit_base $base]} {
            fail "$schematic: XQ$unit is on $unit_collector and $unit_base, not the array's $collector and $base"
        }
    }
    foreach port [list $collector $base] {
        if {[lsearch -exact -nocase $ports $port] < 0} {
            fail "$schematic: the array's $port is not a port of the .subckt line"
        }
    }
}

# NETLIST PIECES
set new_names {}

# to is a new node unless existing is 1
proc piece {name from to {existing 0}} {
    global pieces table new_names writer inductance_scale
    if {![dict exists $pieces $name]} {
        if {[lindex [regexp -all -inline {\S+} $writer] 0] eq $name} {
            fail "$table: no entry $name (the first line names the table's writer and is not read as data)"
        }
        fail "$table: no entry $name"
    }
    lassign [dict get $pieces $name] resistance inductance
    set label [string map {. _} $name]
    lappend new_names $label R$label L$label
    if {!$existing} {
        lappend new_names $to
    }
    return [list \
        "R$label $from $label [format %.9g $resistance]" \
        "L$label $label $to [format %.6e [expr {$inductance * $inductance_scale * 1e-12}]]"]
}

set left [expr {$count / 2}]
set ladder {}
if {$buses} {
    foreach {net port} [list C $collector B $base] {
        lappend ladder {*}[piece $net.stack $port ${net}_centre]
        for {set unit 0} {$unit < $count} {incr unit} {
            if {$unit == $left - 1 || $unit == $left} {
                set inner ${net}_centre
            } elseif {$unit < $left} {
                set inner ${net}_tap[expr {$unit + 1}]
            } else {
                set inner ${net}_tap[expr {$unit - 1}]
            }
            lappend ladder {*}[piece $net$unit.seg ${net}_tap$unit $inner]
            lappend ladder {*}[piece $net$unit.strap ${net}_tap$unit ${net}_unit$unit]
        }
    }
}

# GROUND SHEETS
# The lower halves sit on the lower Metal5 sheet, which the gain stage's ground joins, so it is the ground here.
# The upper halves sit on the upper sheet, which reaches the lower one through the joins at the row's ends and the
# stitches between units. Its nodes lie under each output (GUK), at each stitch (GSK, right of output K,
# none at the column) and at each join. Without stitches the sheet still runs through their places.
set sheet_lines {}
if {$ground ne "plates"} {
    lappend sheet_lines {*}[piece G.join0 GJ0 $sheet 1] {*}[piece G.join1 GJ1 $sheet 1]
    for {set unit 0} {$unit < $count - 1} {incr unit} {
        if {$unit != $left - 1 && $ground eq "ladder"} {
            lappend sheet_lines {*}[piece G.stitch$unit GS$unit $sheet 1]
        }
    }
    for {set unit 0} {$unit < $count} {incr unit} {
        if {$unit != $left} {
            set node [expr {$unit == 0 ? "GJ0" : "GS[expr {$unit - 1}]"}]
            lappend sheet_lines {*}[piece G.sheet$unit.left GU$unit $node]
        }
        if {$unit == $left - 1} {
            set node GU$left
        } elseif {$unit == $count - 1} {
            set node GJ1
        } else {
            set node GS$unit
        }
        lappend sheet_lines {*}[piece G.sheet$unit.right GU$unit $node]
        lappend new_names GU$unit
    }
}

# Halves unit by unit, so the caps still draw their mismatch after every other device. Bare halves sit on the
# emitter itself, with no stack and no plate.
set plates {}
set halves {}
for {set unit 0} {$unit < $count} {incr unit} {
    set emitter [lindex [dict get $units $unit] 1 2]
    set minus [lindex [dict get $caps $unit] 1]
    if {$leads} {
        lappend plates {*}[piece E$unit.stack $emitter E${unit}_plate]
    }
    foreach {branch half} {up upper down lower} {
        if {$leads} {
            lappend plates {*}[piece E$unit.$branch E${unit}_plate E${unit}_$half]
            set top E${unit}_$half
        } else {
            set top $emitter
        }
        set bottom [expr {$half eq "upper" && $ground ne "plates" ? "GU$unit" : $minus}]
        lappend halves "XCE${unit}_$half $top $bottom $minus cap_rfcmim w=7u l=${half_length}u wfeed=5.8u"
        lappend new_names XCE${unit}_$half
    }
}
foreach name $new_names {
    if {[dict exists $known_names [string tolower $name]]} {
        fail "$schematic: already holds the name $name, which the copy needs"
    }
}
set named {}
for {set unit 0} {$unit < $count} {incr unit} {
    lappend named E$unit.stack E$unit.up E$unit.down C$unit.seg C$unit.strap B$unit.seg B$unit.strap
}
lappend named C.stack B.stack G.join0 G.join1
for {set unit 0} {$unit < $count} {incr unit} {
    lappend named G.stitch$unit G.sheet$unit.left G.sheet$unit.right
}
if {!$leads} {
    set named {}
} elseif {!$buses} {
    set named [lmap name $named {expr {[string match E* $name] ? $name : [continue]}}]
}
set unused [lmap name [dict keys $pieces] {expr {$name in $named ? [continue] : $name}}]
if {[llength $unused]} {
    puts stderr "strip_copy: note: $table lists pieces the copy has no place for: [join $unused {, }]"
}
set short [lmap name $short {expr {$name in $named ? $name : [continue]}}]
if {[llength $short]} {
    puts stderr "strip_copy: note: $table marks these pieces short, so their L is less sure: [join $short {, }]"
}

# WRITE
# The ladder and the plates go above the comments that head the caps, so those still head the caps.
set source [string map {\n { }} "$table ($writer)"]
set comment_start $first_cap_index
while {$comment_start > 0 && [string match {\**} [lindex $lines [expr {$comment_start - 1}]]]} {
    incr comment_start -1
}
set output {}
for {set index 0} {$index < [llength $lines]} {incr index} {
    set line [lindex $lines $index]
    if {$index == $comment_start} {
        if {$buses} {
            lappend output "* ARRAY FEED LADDER" "* From $source" {*}$ladder ""
        }
        if {$leads} {
            lappend output "* EMITTER PLATES" "* From $source" {*}$plates ""
        }
        if {$ground ne "plates"} {
            set what [expr {$ground eq "ladder" ? "joins and stitches" : "joins alone, without the stitches"}]
            lappend output "* UPPER GROUND SHEET, to the lower one through the $what" "* From $source" {*}$sheet_lines ""
        }
    }
    if {[regexp -nocase {^XQ([0-9]+)\s} $line -> unit] && $buses} {
        set fields [regexp -all -inline {\S+} $line]
        set unit [scan $unit %d]
        lappend output [join [lreplace $fields 1 2 C_unit$unit B_unit$unit]]
    } elseif {$index in $cap_indices} {
        if {$index == $first_cap_index} {
            lappend output "* Two cap_rfcmim halves a unit, above and below it, fed at the middle of the plate" {*}$halves
        }
    } else {
        lappend output $line
    }
}
if {[catch {
    set channel [open $out w]
    puts $channel [join $output \n]
    close $channel
} message]} {
    fail "can't write $out: $message"
}

# The rows iout, ratio_typ and ratio_all on the emitter-return copy, beside the same rows on the extracted netlist:
#
#   tclsh bench/emitter_judge.tcl COPY_VALUES REFERENCE_VALUES LIMITS
#
# COPY_VALUES and REFERENCE_VALUES are the values.csv that signoff sim writes (row,where,value,unit,netlist), LIMITS
# the locked limits file. Every condition of a row (its corners times its temperatures and supplies) must give one
# finite value in both files, at the same conditions. Each condition prints a line, each row its least and greatest
# on the copy with their conditions, and a value of the copy past the row's limits fails, as does anything missing.
set rows {iout ratio_typ ratio_all}

proc fail {message} {
    puts stderr "emitter_judge: $message"
    exit 1
}

source [file join [file dirname [file normalize [info script]]] figure.tcl]

proc read_text {path what} {
    if {[catch {text_read_named $path $what} text]} {
        fail $text
    }
    return $text
}

# LIMITS
# Each [[spec]] and [[corner]] table of the limits file as a dict of its keys, values as written
proc read_tables {path} {
    set tables {}
    set current ""
    set number 0
    foreach line [split [read_text $path "limits file"] "\n"] {
        incr number
        set line [string trim [regsub {#.*$} $line ""]]
        if {$line eq ""} {
            continue
        }
        if {[regexp {^\[\[(\w+)\]\]$} $line -> kind]} {
            if {$current ne ""} {
                lappend tables $current
            }
            set current [dict create kind $kind]
        } elseif {[regexp {^\[} $line]} {
            if {$current ne ""} {
                lappend tables $current
            }
            set current ""
        } elseif {$current ne "" && [regexp {^(\w+)\s*=\s*(.+)$} $line -> key value]} {
            dict set current $key $value
        } elseif {$current ne ""} {
            fail "$path line $number: unparsed line: $line"
        }
    }
    if {$current ne ""} {
        lappend tables $current
    }
    return $tables
}

# min, max and the number of conditions of a row
proc row_limits {tables row path} {
    set corners {}
    set spec ""
    foreach table $tables {
        if {[dict get $table kind] eq "corner" && [dict exists $table name]} {
            lappend corners [string trim [dict get $table name] \"]
        }
        if {[dict get $table kind] eq "spec" && [dict exists $table name] && [string trim [dict get $table name] \"] eq $row} {
            if {$spec ne ""} {
                fail "$path names row $row twice"
            }
            set spec $table
        }
    }
    if {$spec eq ""} {
        fail "$path has no row $row"
    }
    if {![llength $corners]} {
        fail "$path has no corners"
    }
    set limits {}
    foreach key {min max} {
        if {![dict exists $spec $key] || ![string is double -strict [dict get $spec $key]]} {
            fail "$path gives row $row no numeric $key"
        }
        lappend limits [dict get $spec $key]
    }
    set count [llength $corners]
    if {[dict exists $spec corners]} {
        set count [llength [regexp -all -inline {"[^"]*"} [dict get $spec corners]]]
    }
    if {[dict exists $spec at]} {
        foreach list [regexp -all -inline {\[[^\]]*\]} [dict get $spec at]] {
            set count [expr {$count * [llength [split [string trim $list {[]}] ,]]}]
        }
    }
    return [list {*}$limits $count]
}

# VALUES
# row -> where -> value
proc read_values {path wanted} {
    set values [dict create]
    set lines [split [string trimright [read_text $path values] "\n"] "\n"]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        fail "$path: not a values file of signoff sim, its first line is \"[lindex $lines 0]\""
    }
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[catch {csv_fields $line} fields] || [llength $fields] != 5} {
            fail "$path line $number: not row,where,value,unit,netlist: $line"
        }
        lassign $fields row where value
        if {$row ni $wanted} {
            continue
        }
        if {![string is double -strict $value] || [string match -nocase *n* $value]} {
            fail "$path line $number: $row at $where is not a number: \"$value\""
        }
        if {[dict exists $values $row $where]} {
            fail "$path line $number: $row at $where twice"
        }
        dict set values $row $where $value
    }
    return $values
}

# The least and the greatest of {where value} pairs, the first of equal ones
proc extremes {pairs} {
    set least ""
    set greatest ""
    foreach {where value} $pairs {
        if {$least eq "" || $value < [lindex $least 1]} {
            set least [list $where $value]
        }
        if {$greatest eq "" || $value > [lindex $greatest 1]} {
            set greatest [list $where $value]
        }
    }
    return [list $least $greatest]
}

if {[llength $argv] != 3} {
    fail "usage: tclsh bench/emitter_judge.tcl COPY_VALUES REFERENCE_VALUES LIMITS"
}
lassign $argv copy_path reference_path limits_path
set tables [read_tables $limits_path]
set copy [read_values $copy_path $rows]
set reference [read_values $reference_path $rows]
set failures {}
foreach row $rows {
    lassign [row_limits $tables $row $limits_path] low high count
    foreach {name values path} [list copy $copy $copy_path extracted $reference $reference_path] {
        set found [expr {[dict exists $values $row] ? [dict size [dict get $values $row]] : 0}]
        if {$found != $count} {
            fail "$path gives row $row at $found conditions, its limits ask for $count"
        }
    }
    set pairs {}
    foreach where [lsort [dict keys [dict get $copy $row]]] {
        if {![dict exists $reference $row $where]} {
            fail "$reference_path has no $row at $where"
        }
        set value [dict get $copy $row $where]
        set other [dict get $reference $row $where]
        puts [format "emitter_judge %-10s %-26s copy %10.5g  extracted %10.5g  change %+.5g" $row $where $value $other \
            [expr {$value - $other}]]
        lappend pairs $where $value
    }
    lassign [extremes $pairs] least greatest
    lassign [extremes [dict get $reference $row]] reference_least reference_greatest
    set verdict met
    foreach extreme [list $least $greatest] {
        lassign $extreme where value
        if {$value < $low || $value > $high} {
            set verdict missed
            lappend failures "$row is $value at $where, outside $low to $high"
        }
    }
    puts [format "emitter_judge row %s, %s on the copy: %.5g at %s to %.5g at %s (extracted %.5g to %.5g), limits %s to %s, %d conditions" \
        $row $verdict [lindex $least 1] [lindex $least 0] [lindex $greatest 1] [lindex $greatest 0] \
        [lindex $reference_least 1] [lindex $reference_greatest 1] $low $high $count]
}
if {[llength $failures]} {
    fail [join $failures "; "]
}

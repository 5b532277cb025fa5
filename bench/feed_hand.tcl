source [file join [file dirname [file normalize [info script]]] figure.tcl]

namespace eval feed_hand {
    # REFERENCE
    variable reference 300 ;# R_b of the reference PA in ohm

    # NUMBERS
    variable decimal {(?:[0-9]+(?:\.[0-9]*)?|\.[0-9]+)(?:[eE][+-]?[0-9]+)?}

    # scan and not expr converts the text, because expr reads 010 as octal.
    proc decimal_value {text} {
        variable decimal
        if {![regexp "^\[+-\]?$decimal\$" $text]} {
            error "\"$text\" is not a decimal number"
        }
        set value [scan $text %g]
        if {!(abs($value) <= 1.7976931348623157e308)} {
            error "\"$text\" is not a finite number"
        }
        return $value
    }

    # A complex impedance as {re im}, from 10.5-10.1j, 7+3.3j, 50 or -2.5j
    proc complex_parse {text} {
        variable decimal
        set signed "\[+-\]?$decimal"
        if {[regexp "^($signed)(\[+-\]$decimal)j\$" $text - re im]} {
        } elseif {[regexp "^$signed\$" $text]} {
            set re $text
            set im 0
        } elseif {[regexp "^($signed)j\$" $text - im]} {
            set re 0
        } else {
            error "\"$text\" is not a complex number like 10.5-10.1j"
        }
        if {[catch {list [decimal_value $re] [decimal_value $im]} value]} {
            error "\"$text\" is not a complex number: $value"
        }
        return $value
    }

    proc complex_magnitude {value} {
        lassign $value re im
        return [expr {hypot($re, $im)}]
    }

    # CASE FILE
    # Lines starting with # are comments. Every other line that is not blank holds a stage name and its base
    # impedance in ohm (Q1 10.5-10.1j). Returns a list of {stage text {re im}} in file order.
    proc cases_read {file} {
        if {![file isfile $file]} {
            error "no case file at $file"
        }
        set lines [split [::text_read $file] "\n"]
        set stages {}
        set names {}
        set number 0
        foreach line $lines {
            incr number
            set line [string trim $line]
            if {$line eq "" || [string index $line 0] eq "#"} {
                continue
            }
            if {![regexp {^(\S+)\s+(\S+)$} $line - stage text]} {
                error "$file line $number: expected a stage name and an impedance, got \"$line\""
            }
            if {[catch {complex_parse $text} value]} {
                error "$file line $number: $value"
            }
            if {[complex_magnitude $value] == 0} {
                error "$file line $number: stage $stage has a zero impedance"
            }
            if {$stage in $names} {
                error "$file line $number: stage $stage is listed twice"
            }
            lappend names $stage
            lappend stages [list $stage $text $value]
        }
        if {[llength $stages] == 0} {
            error "$file lists no stage"
        }
        return $stages
    }

    # The least zfeed of the file as a dict of value, where, netlist, line and rows (the number of zfeed rows).
    # A zfeed row must be in ohm with a finite positive value.
    proc values_zfeed {file} {
        if {![file isfile $file]} {
            error "no values file at $file"
        }
        set lines [split [::text_read $file] "\n"]
        set header [csv_fields [string trimright [lindex $lines 0] "\r"]]
        set columns [dict create]
        foreach name {row where value unit netlist} {
            set index [lsearch -exact $header $name]
            if {$index < 0} {
                error "$file has no header line with row,where,value,unit,netlist (first line \"[lindex $lines 0]\")"
            }
            dict set columns $name $index
        }
        set least {}
        set rows 0
        set number 1
        foreach line [lrange $lines 1 end] {
            incr number
            set line [string trimright $line "\r"]
            if {[string trim $line] eq ""} {
                continue
            }
            if {[catch {csv_fields $line} fields]} {
                error "$file line $number: $fields"
            }
            if {[llength $fields] != [llength $header]} {
                error "$file line $number: [llength $fields] fields where the header has [llength $header]"
            }
            set record [dict create]
            dict for {name index} $columns {
                dict set record $name [lindex $fields $index]
            }
            if {[dict get $record row] ne "zfeed"} {
                continue
            }
            incr rows
            if {[dict get $record unit] ne "ohm"} {
                error "$file line $number: zfeed is in \"[dict get $record unit]\", not ohm"
            }
            if {[catch {decimal_value [dict get $record value]} value] || $value <= 0} {
                error "$file line $number: zfeed \"[dict get $record value]\" is not a finite positive number"
            }
            if {$least eq "" || $value < [dict get $least value]} {
                set least [dict create value $value where [dict get $record where] \
                    netlist [dict get $record netlist] line $number]
            }
        }
        if {$rows == 0} {
            error "$file has no zfeed row"
        }
        dict set least rows $rows
        return $least
    }

    # FEED AGAINST BASE
    # The feed is taken as a pure resistance of the given magnitude in parallel with the base, so the share of the
    # drive current that it takes is |Zb / (Zb + R)|. The feed's own phase at 80 GHz is left out.
    proc divider_share {impedance resistance} {
        lassign $impedance re im
        return [expr {hypot($re, $im) / hypot($re + $resistance, $im)}]
    }

    # One dict a stage with stage, text, magnitude, and for each of reference and feed its ratio and share
    proc impedance_table {stages zfeed} {
        variable reference
        set rows {}
        foreach entry $stages {
            lassign $entry stage text impedance
            set magnitude [complex_magnitude $impedance]
            lappend rows [dict create stage $stage text $text magnitude $magnitude \
                reference_ratio [expr {$reference / $magnitude}] \
                reference_share [divider_share $impedance $reference] \
                feed_ratio [expr {$zfeed / $magnitude}] \
                feed_share [divider_share $impedance $zfeed]]
        }
        return $rows
    }

    # The stage with the least ratio under key (reference_ratio or feed_ratio), that ratio and the stage's |Zb|
    proc least_ratio {rows key} {
        set least {}
        foreach row $rows {
            if {$least eq "" || [dict get $row $key] < [lindex $least 1]} {
                set least [list [dict get $row stage] [dict get $row $key] [dict get $row magnitude]]
            }
        }
        return $least
    }

    # REPORT
    # The table is reStructuredText. Bars are escaped, because |Zb| would be a substitution reference there.
    proc table_rst {rows} {
        variable reference
        set table [list [list Stage "Zb (ohm)" "\\|Zb\\| (ohm)" "$reference/\\|Zb\\|" "Share at $reference ohm (%)" \
            "zfeed_min/\\|Zb\\|" "Share at zfeed_min (%)"]]
        foreach row $rows {
            dict with row {
                lappend table [list $stage $text [format %.3f $magnitude] [format %.2f $reference_ratio] \
                    [format %.2f [expr {100 * $reference_share}]] [format %.2f $feed_ratio] \
                    [format %.2f [expr {100 * $feed_share}]]]
            }
        }
        set widths [lrepeat [llength [lindex $table 0]] 0]
        foreach line $table {
            set column 0
            foreach cell $line {
                lset widths $column [expr {max([lindex $widths $column], [string length $cell])}]
                incr column
            }
        }
        set border [join [lmap width $widths {string repeat = $width}] "  "]
        set output [list $border]
        set first 1
        foreach line $table {
            set cells {}
            foreach cell $line width $widths {
                lappend cells [format %-*s $width $cell]
            }
            lappend output [string trimright [join $cells "  "]]
            if {$first} {
                lappend output $border
                set first 0
            }
        }
        lappend output $border
        return [join $output "\n"]
    }

    proc main {case_file values_file} {
        variable reference
        set stages [cases_read $case_file]
        set zfeed [values_zfeed $values_file]
        set rows [impedance_table $stages [dict get $zfeed value]]
        puts "zfeed_min = [format %.6g [dict get $zfeed value]] ohm at \"[dict get $zfeed where]\"\
            ([dict get $zfeed netlist], line [dict get $zfeed line] of $values_file), the least of [dict get $zfeed rows] zfeed rows"
        puts ""
        puts [table_rst $rows]
        puts ""
        foreach {key label} [list reference_ratio "$reference ohm" feed_ratio zfeed_min] {
            lassign [least_ratio $rows $key] stage ratio magnitude
            puts "The least ratio with $label is [format %.2f $ratio] at $stage, which has the greatest\
                \\|Zb\\| ([format %.3f $magnitude] ohm)."
        }
    }
}

# MAIN
# Runs only when the file is the script itself, so tests can source it for its procs.
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh bench/feed_hand.tcl CASEFILE VALUESCSV"
        exit 2
    }
    if {[catch {feed_hand::main {*}$argv} message]} {
        puts stderr "feed_hand: $message"
        exit 1
    }
}

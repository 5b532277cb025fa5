# Figures that an ngspice deck prints as "name = number", and their comparison with a target.

# The value of the one line "name = number" in text. A figure that is missing, printed twice, or not a finite
# number is an error.
proc figure_read {text name} {
    set found {}
    foreach line [split $text "\n"] {
        if {[regexp "^\\s*[string map {. \\.} $name]\\s*=\\s*(.*?)\\s*$" $line - value]} {
            lappend found $value
        }
    }
    if {[llength $found] == 0} {
        error "no figure $name in the output"
    }
    if {[llength $found] > 1} {
        error "figure $name printed [llength $found] times"
    }
    set value [lindex $found 0]
    if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
        error "figure $name is not a number: \"$value\""
    }
    return $value
}

# 1 when value lies within percent of target on either side, else 0
proc figure_within {value target percent} {
    foreach {what number} [list value $value target $target percent $percent] {
        if {![string is double -strict $number]} {
            error "figure_within: $what is not a number: \"$number\""
        }
    }
    if {$target == 0 || $percent <= 0} {
        error "figure_within: needs a target other than 0 and a positive percent, got $target and $percent"
    }
    return [expr {abs($value - $target) <= abs($target) * $percent / 100.0}]
}

# The whole text of a file
proc text_read {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# The text of a file that what names in the error: a missing or unreadable file is an error
proc text_read_named {path what} {
    if {![file isfile $path]} {
        error "no $what $path"
    }
    if {[catch {text_read $path} text]} {
        error "can't read $what $path: $text"
    }
    return $text
}

# The rows of numbers in a file that ngspice's wrdata wrote, each row width numbers wide. A missing file, a row
# of another width and a word that is not a finite number are errors. Blank lines are skipped.
proc wrdata_numbers {path width} {
    if {![file readable $path]} {
        error "no file $path"
    }
    set text [text_read $path]
    set rows {}
    set number 0
    foreach line [split $text "\n"] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} continue
        if {[llength $words] != $width} {
            error "$path line $number has [llength $words] numbers, not $width"
        }
        foreach word $words {
            if {![string is double -strict $word] || [string match -nocase *nan* $word] || [string match -nocase *inf* $word]} {
                error "$path line $number: \"$word\" is not a number"
            }
        }
        lappend rows [list $number $words]
    }
    return $rows
}

# The fields of a line of signoff's values.csv, split at commas outside double quotes; "" inside quotes is one
# quote
proc csv_fields {line} {
    set fields {}
    set field ""
    set quoted 0
    set closed 0
    set length [string length $line]
    for {set i 0} {$i < $length} {incr i} {
        set char [string index $line $i]
        if {$quoted} {
            if {$char ne "\""} {
                append field $char
            } elseif {[string index $line [expr {$i + 1}]] eq "\""} {
                append field "\""
                incr i
            } else {
                set quoted 0
                set closed 1
            }
        } elseif {$char eq ","} {
            lappend fields $field
            set field ""
            set closed 0
        } elseif {$closed} {
            error "text after a closing quote"
        } elseif {$char eq "\""} {
            if {$field ne ""} {
                error "a quote inside an unquoted field"
            }
            set quoted 1
        } else {
            append field $char
        }
    }
    if {$quoted} {
        error "unterminated quote"
    }
    lappend fields $field
    return $fields
}

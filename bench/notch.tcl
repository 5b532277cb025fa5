# Notches in a sweep of |h21| that ngspice wrote with wrdata (frequency and value a line), and the dip of one
# sweep against another of the same frequencies.

# The sweep in path as a list of {frequency value}. A missing or empty file, a line that is not two finite numbers,
# a negative value, frequencies that do not rise and fewer than three points are errors.
proc notch_read {path} {
    if {![file readable $path]} {
        error "no sweep $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set sweep {}
    set number 0
    foreach line [split $text "\n"] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2} {
            error "$path line $number: not a frequency and a value: $line"
        }
        foreach field $fields {
            if {![string is double -strict $field] || [string match -nocase *nan* $field] || [string match -nocase *inf* $field]} {
                error "$path line $number: \"$field\" is not a number"
            }
        }
        lassign $fields frequency value
        if {$value < 0} {
            error "$path line $number: a magnitude below zero: $value"
        }
        if {[llength $sweep] && $frequency <= [lindex $sweep end 0]} {
            error "$path line $number: the frequency $frequency does not rise"
        }
        lappend sweep [list [expr {double($frequency)}] [expr {double($value)}]]
    }
    if {[llength $sweep] < 3} {
        error "$path holds [llength $sweep] points, fewer than the three a notch needs"
    }
    return $sweep
}

# The notches of a sweep: each point lower than the one before it and not above the one after it, after which the
# value climbs by at least rise (a fraction of the notch's value) before it falls below the notch again. The rise
# keeps the solver's ripple on a falling slope from counting. Returns {frequency value recovery} for each.
proc notch_find {sweep rise} {
    set notches {}
    set count [llength $sweep]
    for {set index 1} {$index < $count - 1} {incr index} {
        set value [lindex $sweep $index 1]
        if {!($value < [lindex $sweep $index-1 1] && $value <= [lindex $sweep $index+1 1])} {
            continue
        }
        set peak $value
        for {set next [expr {$index + 1}]} {$next < $count} {incr next} {
            set later [lindex $sweep $next 1]
            if {$later < $value} {
                break
            }
            set peak [expr {max($peak, $later)}]
        }
        set recovery [expr {$value > 0 ? $peak / $value - 1 : 0.0}]
        if {$recovery >= $rise} {
            lappend notches [list [lindex $sweep $index 0] $value $recovery]
        }
    }
    return $notches
}

# The notches of a sweep between low and high, ends included
proc notch_in_band {notches low high} {
    return [lmap notch $notches {expr {[lindex $notch 0] >= $low && [lindex $notch 0] <= $high ? $notch : [continue]}}]
}

# Where sweep falls furthest below reference, which must hold the same frequencies: {frequency ratio}, the least
# ratio of the two values and the first frequency where it falls.
proc notch_dip {sweep reference} {
    if {[llength $sweep] != [llength $reference]} {
        error "the sweeps hold [llength $sweep] and [llength $reference] points"
    }
    set least ""
    foreach point $sweep other $reference {
        lassign $point frequency value
        lassign $other other_frequency other_value
        if {abs($frequency - $other_frequency) > 1e-6 * abs($frequency)} {
            error "the sweeps differ in frequency: $frequency against $other_frequency"
        }
        if {$other_value <= 0} {
            error "the reference is $other_value at $frequency"
        }
        set ratio [expr {$value / $other_value}]
        if {$least eq "" || $ratio < [lindex $least 1]} {
            set least [list $frequency $ratio]
        }
    }
    return $least
}

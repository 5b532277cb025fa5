source [file join [file dirname [file normalize [info script]]] figure.tcl]

# SECOND-ORDER PREDICTION
# Damping, ringing frequency and decay per period of the closed loop that a second-order loop with phase
# margin pm (degrees) and crossover fc (Hz) would have:
#   tan(pm) = 2 zeta / sqrt(sqrt(1 + 4 zeta^4) - 2 zeta^2),  fc = fn sqrt(sqrt(1 + 4 zeta^4) - 2 zeta^2)
# Returns {zeta fd decay}, decay being the ratio of one extreme to the next of the same sign.
proc second_order {pm fc} {
    if {![string is double -strict $pm] || $pm <= 0 || $pm >= 90 || ![string is double -strict $fc] || $fc <= 0} {
        error "second_order needs a margin between 0 and 90 degrees and a positive crossover, got $pm and $fc"
    }
    set pi [expr {acos(-1)}]
    set low 1e-6
    set high 10.0
    for {set i 0} {$i < 100} {incr i} {
        set zeta [expr {($low + $high) / 2}]
        set root [expr {sqrt(sqrt(1 + 4 * $zeta ** 4) - 2 * $zeta ** 2)}]
        if {atan2(2 * $zeta, $root) * 180 / $pi < $pm} {
            set low $zeta
        } else {
            set high $zeta
        }
    }
    set fn [expr {$fc / $root}]
    if {$zeta >= 1} {
        return [list $zeta 0 0]
    }
    set fd [expr {$fn * sqrt(1 - $zeta ** 2)}]
    set decay [expr {exp(-2 * $pi * $zeta / sqrt(1 - $zeta ** 2))}]
    list $zeta $fd $decay
}

# WAVEFORM
# Time and one vector of an ngspice wrdata file with count real vectors, each written after its own scale.
# Rows that are short, not numbers or not rising in time are errors, as is a missing or empty file.
proc waveform_read {path count column} {
    set times {}
    set values {}
    foreach numbered [wrdata_numbers $path [expr {2 * $count}]] {
        lassign $numbered number words
        set time [lindex $words 0]
        if {[llength $times] && $time <= [lindex $times end]} {
            error "$path line $number: time does not rise"
        }
        lappend times $time
        lappend values [lindex $words [expr {2 * $column + 1}]]
    }
    if {[llength $times] < 3} {
        error "$path holds fewer than 3 points"
    }
    list $times $values
}

# RINGING
# The local extremes of values between from and to, as {time value}, found where the slope changes sign.
proc extremes {times values from to} {
    set found {}
    set slope 0
    for {set i 1} {$i < [llength $times]} {incr i} {
        set time [lindex $times $i]
        if {$time < $from} continue
        if {$time > $to} break
        set step [expr {[lindex $values $i] - [lindex $values [expr {$i - 1}]]}]
        if {$step == 0} continue
        set sign [expr {$step > 0 ? 1 : -1}]
        if {$slope != 0 && $sign != $slope} {
            lappend found [list [lindex $times [expr {$i - 1}]] [lindex $values [expr {$i - 1}]]]
        }
        set slope $sign
    }
    return $found
}

# Period and decay per period of a ringing that settles at final, from its first three extremes:
# {period decay}. Fewer than three extremes is an error, since there is then no ringing to measure.
proc ringing {found final} {
    if {[llength $found] < 3} {
        error "[llength $found] extremes, fewer than the 3 a ringing needs"
    }
    lassign [lindex $found 0] t1 v1
    lassign [lindex $found 2] t3 v3
    if {$v1 == $final} {
        error "the first extreme lies on the final value"
    }
    list [expr {$t3 - $t1}] [expr {abs(($v3 - $final) / ($v1 - $final))}]
}

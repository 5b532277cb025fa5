source [file join [file dirname [file normalize [info script]]] figure.tcl]

# COMPLEX NUMBERS
# A complex number is a list {re im}.
proc c_add {a b} { list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}] }
proc c_sub {a b} { list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}] }
proc c_mul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}
proc c_div {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    if {$d == 0} {
        error "division by a complex zero"
    }
    list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]
}
proc c_neg {a} { list [expr {-[lindex $a 0]}] [expr {-[lindex $a 1]}] }
proc c_abs {a} { expr {hypot([lindex $a 0], [lindex $a 1])} }

# NETLIST BREAK
# bench/loop.sp joins CR and LOOPF again through the 0 V source VLP, so the operating point is kept, and drives
# VLP in one ac run and a current ILP into CR in the other.
# The netlist text with MH's gate moved to LOOPF and the gate's net and LOOPF added to the ports of
# subcircuit cell. MH is every sg13_hv_nmos in that subcircuit whose gate is CR (or a piece CR__ANY of it
# after extraction with resistance) and whose drain or source is MB (or a piece of it). Its fingers may sit on
# different pieces of CR. Then the break's gate net is the first of them in sorted order: the pieces meet through
# wire resistance of a few ohms on a node of megaohms, so the loop is cut at MH's gates wherever CR is read.
# Returns {text gate_net count}. Finding no such device, or the cell missing, is an error.
proc loop_break {text {cell stage_bias}} {
    # Continuation lines are joined first, so a device written over several lines is one line.
    set lines {}
    foreach line [split $text "\n"] {
        if {[string index $line 0] eq "+" && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    set inside 0
    set header -1
    set ends -1
    set gates {}
    set count 0
    set out {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            if {$inside} {
                error "subcircuit $cell has no .ends before subcircuit [lindex $words 1] begins"
            }
            if {[string equal -nocase [lindex $words 1] $cell]} {
                if {$header >= 0} {
                    error "subcircuit $cell is defined twice"
                }
                set inside 1
                set header [llength $out]
            }
        } elseif {$first eq ".ends"} {
            if {$inside} {
                set ends [llength $out]
            }
            set inside 0
        } elseif {$inside && [regexp {^[xXmM]} $first]} {
            # Nets are the words before the model name, which is the last word without "=".
            set plain {}
            foreach word [lrange $words 1 end] {
                if {[string first = $word] >= 0} break
                lappend plain $word
            }
            if {[llength $plain] == 5 && [string equal -nocase [lindex $plain 4] sg13_hv_nmos]} {
                lassign $plain drain gate source
                if {[regexp -nocase {^cr(__\S+)?$} $gate]
                        && ([regexp -nocase {^mb(__\S+)?$} $drain] || [regexp -nocase {^mb(__\S+)?$} $source])} {
                    lappend gates [string tolower $gate]
                    incr count
                    set words [lreplace $words 2 2 LOOPF]
                    set line [join $words " "]
                }
            }
        }
        lappend out $line
    }
    if {$header < 0} {
        error "no subcircuit $cell in the netlist"
    }
    if {$ends < 0} {
        error "subcircuit $cell has no .ends"
    }
    if {$count == 0} {
        error "no sg13_hv_nmos with its gate on CR and MB on its source or drain in $cell"
    }
    set gate [lindex [lsort -unique $gates] 0]
    set ports [lrange [regexp -all -inline {\S+} [lindex $out $header]] 2 end]
    foreach port $ports {
        if {[string equal -nocase $port $gate] || [string equal -nocase $port LOOPF]} {
            error "$port is a port of $cell already"
        }
    }
    lset out $header "[lindex $out $header] $gate LOOPF"
    list [join $out "\n"] $gate $count
}

# WRDATA FILES
# The rows of a file that ngspice's wrdata wrote for complex vectors: each row holds, for each vector,
# frequency, real and imaginary part. Returns a list of rows {f {re im} {re im} ...} with count vectors.
# A missing file, a short or garbled row, a frequency that differs between the vectors, or no row is an error.
proc wrdata_read {path count} {
    set rows {}
    foreach numbered [wrdata_numbers $path [expr {3 * $count}]] {
        lassign $numbered number words
        set f [lindex $words 0]
        set row [list $f]
        for {set i 0} {$i < $count} {incr i} {
            if {[lindex $words [expr {3 * $i}]] != $f} {
                error "$path line $number: the vectors' frequencies differ"
            }
            lappend row [lrange $words [expr {3 * $i + 1}] [expr {3 * $i + 2}]]
        }
        lappend rows $row
    }
    if {[llength $rows] == 0} {
        error "$path holds no data"
    }
    return $rows
}

# DOUBLE INJECTION
# The loop gain T from the voltage run's v(CR) and v(LOOPF) and the current run's current through VLP,
# taken into its + terminal (LOOPF), as ngspice gives i(vlp). The current run injects 1 A into CR, so the
# load (MH's gate side) takes iy = -i(vlp) and the driver (CR's side) gives iy - 1. With
#   Tv = -v(CR)/v(LOOPF) and Ti = -(iy - 1)/iy,  T = (Tv Ti - 1) / (Tv + Ti + 2)
# as in Middlebrook's general null double injection ("Measurement of loop gain in feedback systems",
# Int. J. Electronics, 1975), which holds with MH's gate loading CR and with reverse transmission.
proc loop_gain {vcr vf ivlp} {
    set tv [c_neg [c_div $vcr $vf]]
    set iy [c_neg $ivlp]
    set ti [c_div [c_sub {1 0} $iy] $iy]
    c_div [c_sub [c_mul $tv $ti] {1 0}] [c_add [c_add $tv $ti] {2 0}]
}

# PHASE MARGIN
# Phase margin in degrees and crossover frequency in Hz of a loop gain sampled as rows {f {re im}}, with
# frequencies rising. At the lowest frequency the gain must exceed 1, or the loop is not read at all; a gain
# that never falls through 1 is an error too. The phase is unwrapped from the lowest frequency, and at each
# frequency where |T| passes 1 (either way) the margin is 180 degrees plus the phase, interpolated in log f
# and brought into (-180, 180]. The least margin of all crossings is returned, with its frequency:
# {pm fc crossings}.
# The sign of T at the lowest frequency is not a test of the loop's sense here. QR heats with its
# collector-emitter voltage, and where XMC runs near its saturation voltage (ff_bcs, 125 C, 3.6 V) this
# electro-thermal path makes T negative below about 50 kHz, an open-loop pole in the right half-plane that
# the closed loop still encircles once. Above that pole T is the same as at the other conditions. The sense
# is checked by the second method in doc/stage_bias.rst, the ringing after a step of IREF.
proc phase_margin {rows} {
    if {[llength $rows] < 3} {
        error "phase_margin needs at least 3 frequencies, got [llength $rows]"
    }
    set pi [expr {acos(-1)}]
    set prev_f 0
    set prev_ph {}
    set points {}
    foreach row $rows {
        lassign $row f t
        lassign $t re im
        if {![string is double -strict $f] || $f <= $prev_f} {
            error "frequencies must rise from above 0, got $f after $prev_f"
        }
        set ph [expr {atan2($im, $re) * 180 / $pi}]
        if {$prev_ph ne ""} {
            while {$ph - $prev_ph > 180} { set ph [expr {$ph - 360}] }
            while {$ph - $prev_ph < -180} { set ph [expr {$ph + 360}] }
        }
        lappend points [list $f [c_abs $t] $ph]
        set prev_f $f
        set prev_ph $ph
    }
    lassign [lindex $rows 0] f0 t0
    if {[c_abs $t0] <= 1} {
        error "the loop gain at [format %g $f0] Hz is [format {%g%+gj} {*}$t0], not above 1"
    }
    set best {}
    set crossings 0
    for {set i 0} {$i < [llength $points] - 1} {incr i} {
        lassign [lindex $points $i] fa ma pa
        lassign [lindex $points [expr {$i + 1}]] fb mb pb
        if {($ma >= 1) != ($mb >= 1)} {
            incr crossings
            set k [expr {(0 - log($ma)) / (log($mb) - log($ma))}]
            set fc [expr {exp(log($fa) + $k * (log($fb) - log($fa)))}]
            set pm [expr {180 + $pa + $k * ($pb - $pa)}]
            while {$pm > 180} { set pm [expr {$pm - 360}] }
            while {$pm <= -180} { set pm [expr {$pm + 360}] }
            if {$best eq "" || $pm < [lindex $best 0]} {
                set best [list $pm $fc]
            }
        }
    }
    if {$crossings == 0} {
        error "the loop gain stays above 1 up to [format %g [lindex $points end 0]] Hz"
    }
    lappend best $crossings
    return $best
}

# THE LOOP BENCH PROCS
source [file join $root bench loop_gain.tcl]

# 1 when the complex value lies within relative of target
proc loop_test_close {value target relative} {
    if {[llength $value] != 2 || ![string is double -strict [lindex $value 0]]
            || ![string is double -strict [lindex $value 1]]} {
        return 0
    }
    return [expr {[c_abs [c_sub $value $target]] <= $relative * [c_abs $target]}]
}

# 1 when script fails with an error message that contains text
proc loop_test_refuses {script text} {
    set code [catch {uplevel 1 $script} message]
    return [expr {$code == 1 && [string first $text $message] >= 0}]
}

# 40 points per decade from 1 kHz to 100 GHz
proc loop_test_grid {} {
    set frequencies {}
    for {set n 0} {$n <= 320} {incr n} {
        lappend frequencies [expr {1e3 * pow(10, $n / 40.0)}]
    }
    return $frequencies
}

# Rows of T = sign A / ((1 + sign s/p1) (1 + s/p2)) with the poles given in Hz. A sign of -1 puts p1 in the
# right half-plane and negates T at low frequency.
proc loop_test_two_poles {gain f1 f2 {sign 1}} {
    set rows {}
    foreach f [loop_test_grid] {
        set first [list 1 [expr {$sign * $f / $f1}]]
        set second [list 1 [expr {$f / $f2}]]
        lappend rows [list $f [c_div [list [expr {$sign * $gain}] 0] [c_mul $first $second]]]
    }
    return $rows
}

apply {{root} {
    set cases [file join $root tests cases]
    set pi [expr {acos(-1)}]

    # COMPLEX HELPERS
    # (3 + 4j)(1 - 2j) = 3 - 6j + 4j + 8 = 11 - 2j, and back by division
    # 1 / j = -j
    set product [c_mul {3 4} {1 -2}]
    result loop_gain.complex_product [loop_test_close $product {11 -2} 1e-15] "(3+4j)(1-2j) = $product, expected 11 -2"
    set quotient [c_div {11 -2} {1 -2}]
    result loop_gain.complex_quotient [loop_test_close $quotient {3 4} 1e-15] "(11-2j)/(1-2j) = $quotient, expected 3 4"
    set inverse [c_div {1 0} {0 1}]
    result loop_gain.complex_inverse_j [loop_test_close $inverse {0 -1} 1e-15] "1/j = $inverse, expected 0 -1"
    set sum [c_sub [c_add {1.5 -2} {0.5 3}] {4 1}]
    set negated [c_neg {2 -3}]
    set magnitude [c_abs {-3 4}]
    result loop_gain.complex_sum_negate_abs [expr {[loop_test_close $sum {-2 0} 1e-15]
        && [loop_test_close $negated {-2 3} 1e-15] && $magnitude == 5}] \
        "(1.5-2j)+(0.5+3j)-(4+1j) = $sum, -(2-3j) = $negated, |-3+4j| = $magnitude"
    result loop_gain.complex_divide_by_zero [loop_test_refuses {c_div {1 1} {0 0}} "division by a complex zero"] \
        "dividing by 0 gave no error"
    result loop_gain.complex_divide_by_negative_zero [loop_test_refuses {c_div {1 1} {-0.0 0.0}} "division by a complex zero"] \
        "dividing by -0 gave no error"

    # BREAK IN THE SCHEMATIC
    if {[catch {
        set schematic [text_read [file join $root netlist stage_bias.spice]]
        lassign [loop_break $schematic] text gate count
    } problem]} {
        result loop_gain.break_schematic 0 $problem
    } else {
        result loop_gain.break_schematic_count [expr {$count == 1}] "count $count, expected 1"
        result loop_gain.break_schematic_gate [expr {$gate eq "cr"}] "gate net \"$gate\", expected cr"
        set before [split $schematic "\n"]
        set after [split $text "\n"]
        set header [lsearch -regexp $before {^\.subckt stage_bias }]
        set mh [lsearch -regexp $before {^XMH }]
        result loop_gain.break_schematic_header [expr {[lindex $after $header] eq "[lindex $before $header] cr LOOPF"}] \
            "header \"[lindex $after $header]\""
        result loop_gain.break_schematic_mh [expr {[lindex $after $mh] eq "XMH VDD LOOPF MB GND sg13_hv_nmos w=10u l=1u ng=1 m=2"}] \
            "MH line \"[lindex $after $mh]\""
        set changed {}
        foreach old $before new $after {
            if {$old ne $new} {
                lappend changed $new
            }
        }
        result loop_gain.break_schematic_rest [expr {[llength $before] == [llength $after] && $header >= 0 && $mh >= 0
            && $changed eq [list [lindex $after $header] [lindex $after $mh]]}] \
            "[llength $before] lines in, [llength $after] out, changed: $changed"
    }

    # BREAK IN AN EXTRACTED NETLIST
    # Only X0 and X7 are MH. The cell above has the same line as X0 and keeps it, and X3, X4 and X5 touch CR but
    # are not MH. Lines are compared word by word, because the joined X0 is written again with single spaces.
    if {[catch {
        set extracted [text_read [file join $cases loop_break_extracted.spice]]
        set expected [text_read [file join $cases loop_break_extracted_expected.spice]]
        lassign [loop_break $extracted] text gate count
    } problem]} {
        result loop_gain.break_extracted 0 $problem
    } else {
        set expected [split [string trimright $expected "\n"] "\n"]
        result loop_gain.break_extracted_count [expr {$count == 2}] "count $count, expected 2"
        result loop_gain.break_extracted_gate [expr {$gate eq "cr__2"}] "gate net \"$gate\", expected cr__2"
        set after [split [string trimright $text "\n"] "\n"]
        set differ {}
        foreach line $after want $expected {
            if {[regexp -all -inline {\S+} $line] ne [regexp -all -inline {\S+} $want]} {
                lappend differ "\"$line\" for \"$want\""
            }
        }
        result loop_gain.break_extracted_lines [expr {[llength $after] == [llength $expected] && $differ eq ""}] \
            "[llength $after] lines, expected [llength $expected]: [join $differ {, }]"
    }

    # BREAK OVER PIECES OF CR
    # Magic's resistance extraction names pieces NET__labelNxtM, and MH's two fingers land on two of them. Both
    # move to LOOPF, the first piece in sorted order becomes the port, and so it is in both orders of the lines.
    foreach {case first} {two_gates cr__1 two_gates_labelled cr__label1xt70 two_gates_labelled_swapped cr__label1xt70} {
        if {[catch {
            lassign [loop_break [text_read [file join $cases loop_break_$case.spice]]] text gate count
        } problem]} {
            result loop_gain.break_$case 0 $problem
            continue
        }
        set moved [llength [regexp -all -inline -line {^X\S+ \S+ LOOPF } $text]]
        result loop_gain.break_$case [expr {$count == 2 && $gate eq $first && $moved == 2
            && [regexp -line "^\\.subckt stage_bias .* $first LOOPF\$" $text]}] \
            "count $count, gate net \"$gate\" (expected $first), $moved gates on LOOPF"
    }

    # BREAK REFUSES BAD NETLISTS
    foreach {case text} {
        no_cell            {no subcircuit stage_bias}
        no_ends            {subcircuit stage_bias has no .ends}
        no_ends_before_cell {subcircuit stage_bias has no .ends}
        no_device          {no sg13_hv_nmos with its gate on CR}
        gate_port          {CR is a port of stage_bias already}
        loopf_port         {loopf is a port of stage_bias already}
        twice              {subcircuit stage_bias is defined twice}
    } {
        set path [file join $cases loop_break_$case.spice]
        if {[catch {text_read $path} netlist]} {
            result loop_gain.break_refuses_$case 0 $netlist
            continue
        }
        if {![catch {loop_break $netlist} message]} {
            lassign $message - gate count
            result loop_gain.break_refuses_$case 0 "no error, $count device(s) broken on gate net $gate"
            continue
        }
        result loop_gain.break_refuses_$case [expr {[string first $text $message] >= 0}] \
            "error \"$message\" lacks \"$text\""
    }

    # WRDATA FILES
    set good [file join $cases loop_wrdata_good.dat]
    if {[catch {wrdata_read $good 2} rows]} {
        result loop_gain.wrdata_good 0 $rows
    } else {
        set first [lindex $rows 0]
        set last [lindex $rows end]
        result loop_gain.wrdata_good [expr {[llength $rows] == 3 && [llength $first] == 3
            && [lindex $first 0] == 1e3 && [lindex $first 1] eq {9.985000000000000e-01 -3.125000000000000e-02}
            && [lindex $first 2] eq {-1.500000000000000e-03 2.500000000000000e-04}
            && [lindex $last 0] == 1.122018454301963e+03 && [lindex $last 2 1] == 2.81e-4}] "read $rows"
    }
    foreach {case text} {
        word_count  {line 2 has 5 numbers, not 6}
        nan         {line 2: "nan" is not a number}
        inf         {line 2: "-inf" is not a number}
        word        {line 2: "v(loopf)" is not a number}
        frequencies {line 2: the vectors' frequencies differ}
        empty       {holds no data}
        no_such     {no file}
    } {
        set path [file join $cases loop_wrdata_$case.dat]
        set code [catch {wrdata_read $path 2} message]
        result loop_gain.wrdata_refuses_$case [expr {$code == 1 && [string first $text $message] >= 0}] \
            "returned $code with \"[string range $message 0 300]\", expected an error with \"$text\""
    }
    set code [catch {wrdata_read $good 1} message]
    result loop_gain.wrdata_refuses_vector_count [expr {$code == 1 && [string first {has 6 numbers, not 3} $message] >= 0}] \
        "a two-vector file read as one vector: $message"

    # DOUBLE INJECTION AGAINST A MODEL LOOP
    # The driver at CR is a source e = -H v(LOOPF) behind Zs and the load at MH's gate is Zl. With a = Zs/Zl and
    # D = 1 + H + a the voltage run gives v(LOOPF) = 1/D and v(CR) = 1/D - 1. In the current run the node sits
    # at Zs/D, the load takes iy = a/D and i(vlp) = -iy. The loop gain is T = H Zl/(Zl + Zs) = H/(1 + a).
    foreach {case h zs zl} {
        capacitive_load {1000 0}  {1e5 -2e4} {0 -3e3}
        complex_gain    {-50 200} {20 5}     {1e4 0}
    } {
        set a [c_div $zs $zl]
        set d [c_add [c_add {1 0} $h] $a]
        set vf [c_div {1 0} $d]
        set vcr [c_sub $vf {1 0}]
        set ivlp [c_neg [c_div $a $d]]
        set true [c_div $h [c_add {1 0} $a]]
        if {[catch {
            set t [loop_gain $vcr $vf $ivlp]
            set swapped [loop_gain $vf $vcr $ivlp]
            set reversed [loop_gain $vcr $vf [c_neg $ivlp]]
        } problem]} {
            result loop_gain.model_$case 0 $problem
            continue
        }
        result loop_gain.model_$case [loop_test_close $t $true 1e-9] "T = $t, model $true"
        result loop_gain.model_${case}_swapped_probe [expr {![loop_test_close $swapped $true 1e-3]}] \
            "v(CR) and v(LOOPF) swapped give $swapped, the same as the model $true"
        result loop_gain.model_${case}_reversed_current [expr {![loop_test_close $reversed $true 1e-3]}] \
            "i(vlp) taken the other way gives $reversed, the same as the model $true"
    }

    # MARGIN AT THE 45 DEGREE LIMIT
    # T = A/((1 + jf/f1)(1 + jf/f2)), u = fc/f1, v = fc/f2. The margin is 180 - atan(u) - atan(v), so with
    # t = tan(pm), tan(atan(u) + atan(v)) = (u + v)/(1 - uv) = -t, or u + v = t (uv - 1). In fc this is
    #   (t/(f1 f2)) fc^2 - (1/f1 + 1/f2) fc - t = 0
    # whose positive root is the crossover, and A = sqrt((1 + u^2)(1 + v^2)) puts |T| = 1 there.
    set f1 10e3
    set f2 20e6
    foreach {case target} {past_limit 44.5 inside_limit 45.5} {
        set t [expr {tan($target * $pi / 180)}]
        set a [expr {$t / ($f1 * $f2)}]
        set b [expr {1 / $f1 + 1 / $f2}]
        set fc [expr {($b + sqrt($b * $b + 4 * $a * $t)) / (2 * $a)}]
        set gain [expr {sqrt((1 + ($fc / $f1) ** 2) * (1 + ($fc / $f2) ** 2))}]
        set check [expr {180 - (atan($fc / $f1) + atan($fc / $f2)) * 180 / $pi}]
        if {abs($check - $target) > 1e-9} {
            result loop_gain.margin_$case 0 "the analytic loop has $check degrees, not $target"
            continue
        }
        if {[catch {phase_margin [loop_test_two_poles $gain $f1 $f2]} found]} {
            result loop_gain.margin_$case 0 $found
            continue
        }
        lassign $found pm found_fc crossings
        set side [expr {$target < 45 ? $pm < 45 : $pm > 45}]
        result loop_gain.margin_$case [expr {abs($pm - $target) <= 0.2 && $side
            && abs($found_fc / $fc - 1) <= 0.01 && $crossings == 1}] \
            "pm $pm at [format %.6g $found_fc] Hz ($crossings crossings), analytic $target at [format %.6g $fc] Hz"

        # Same loop with p1 in the right half-plane, so T starts near -A
        if {[catch {phase_margin [loop_test_two_poles $gain $f1 $f2 -1]} negative]} {
            result loop_gain.margin_${case}_rhp_pole 0 $negative
            continue
        }
        lassign $negative negative_pm negative_fc
        result loop_gain.margin_${case}_rhp_pole [expr {abs($negative_pm - $pm) <= 0.5
            && abs($negative_fc / $found_fc - 1) <= 0.01}] \
            "pm $negative_pm at [format %.6g $negative_fc] Hz with T < 0 at low frequency, $pm at [format %.6g $found_fc] Hz without"
    }

    # CROSSOVER FREQUENCY
    # A = 1e5, f1 = 100 Hz and f2 = 10 GHz. With C = 1/(f1 f2)^2 and B = 1/f1^2 + 1/f2^2, |T| = 1 gives
    #   C y^2 + B y - (A^2 - 1) = 0    for y = fc^2
    # and y = 2 (A^2 - 1) / (B + sqrt(B^2 + 4 C (A^2 - 1))) avoids the cancellation of the usual root form.
    # fc is close to A f1 = 10 MHz and the margin close to 90 degrees.
    set gain 1e5
    set f1 100.0
    set f2 10e9
    set c [expr {1 / ($f1 * $f2) ** 2}]
    set b [expr {1 / $f1 ** 2 + 1 / $f2 ** 2}]
    set k [expr {$gain ** 2 - 1}]
    set fc [expr {sqrt(2 * $k / ($b + sqrt($b * $b + 4 * $c * $k)))}]
    set target [expr {180 - (atan($fc / $f1) + atan($fc / $f2)) * 180 / $pi}]
    if {[catch {phase_margin [loop_test_two_poles $gain $f1 $f2]} found]} {
        result loop_gain.margin_crossover 0 $found
    } else {
        lassign $found pm found_fc
        result loop_gain.margin_crossover [expr {abs($found_fc / $fc - 1) <= 0.02 && abs($pm - $target) <= 0.2}] \
            "fc [format %.6g $found_fc] Hz and pm $pm, analytic [format %.6g $fc] Hz and $target"
    }

    # NO MARGIN LEFT
    # T = A/(1 + jf/p)^3 reaches -180 degrees at f = p tan(60) = sqrt(3) p, where |T| = A/8. With A = 8 the loop
    # crosses over there with no margin. With A = 16, |T| = 1 at f = p sqrt(16^(2/3) - 1), past -180 degrees.
    # In the marginal case the samples at the crossover straddle -180 degrees, where a phase left wrapped jumps
    # by 360.
    set p 1e6
    foreach {case gain} {marginal 8 unstable 16} {
        set fc [expr {$p * sqrt($gain ** (2 / 3.0) - 1)}]
        set target [expr {180 - 3 * atan($fc / $p) * 180 / $pi}]
        set rows {}
        foreach f [loop_test_grid] {
            set pole [list 1 [expr {$f / $p}]]
            lappend rows [list $f [c_div [list $gain 0] [c_mul $pole [c_mul $pole $pole]]]]
        }
        if {[catch {phase_margin $rows} found]} {
            result loop_gain.margin_three_poles_$case 0 $found
            continue
        }
        lassign $found pm found_fc crossings
        result loop_gain.margin_three_poles_$case [expr {abs($pm - $target) <= 0.2
            && abs($found_fc / $fc - 1) <= 0.01 && $crossings == 1}] \
            "pm $pm at [format %.6g $found_fc] Hz ($crossings crossings), analytic [format %.4f $target] at [format %.6g $fc] Hz"
    }

    # ONE POINT PER DECADE
    # An integrator T = A f1/(jf) has |T| straight in log f and log|T|, so reading the crossover there is exact
    # even from decade steps. With A f1 = 3.1623 MHz the crossover falls between 1 MHz and 10 MHz.
    set rows {}
    foreach f {1e3 1e4 1e5 1e6 1e7 1e8 1e9} {
        lappend rows [list $f [list 0 [expr {-3.1623e6 / $f}]]]
    }
    if {[catch {phase_margin $rows} found]} {
        result loop_gain.margin_decade_steps 0 $found
    } else {
        lassign $found pm found_fc
        result loop_gain.margin_decade_steps [expr {abs($pm - 90) <= 1e-6 && abs($found_fc / 3.1623e6 - 1) <= 1e-6}] \
            "pm $pm at [format %.6g $found_fc] Hz, expected 90 at 3.1623 MHz"
    }

    # TWO FALLING CROSSINGS
    # The magnitude and phase are set directly rather than from poles and zeros. log10|T| =
    # -0.25 (x - x1)(x - x2)(x - x3) with x = log10(f) falls through 1 at 200 kHz and 20 MHz and rises through
    # it at 2 MHz. The margin runs linearly in x from m1 at 200 kHz to m3 at 20 MHz, so the rising crossing
    # lies between the two.
    set x1 [expr {log10(2e5)}]
    set x2 [expr {log10(2e6)}]
    set x3 [expr {log10(2e7)}]
    foreach {case m1 m3 least least_fc} {poorer_first 30 60 30 2e5 poorer_last 60 30 30 2e7} {
        set rows {}
        foreach f [loop_test_grid] {
            set x [expr {log10($f)}]
            set magnitude [expr {pow(10, -0.25 * ($x - $x1) * ($x - $x2) * ($x - $x3))}]
            set phase [expr {(-180 + $m1 + ($m3 - $m1) * ($x - $x1) / ($x3 - $x1)) * $pi / 180}]
            lappend rows [list $f [list [expr {$magnitude * cos($phase)}] [expr {$magnitude * sin($phase)}]]]
        }
        if {[catch {phase_margin $rows} found]} {
            result loop_gain.margin_two_crossings_$case 0 $found
            continue
        }
        lassign $found pm found_fc crossings
        result loop_gain.margin_two_crossings_$case [expr {abs($pm - $least) <= 0.1
            && abs($found_fc / $least_fc - 1) <= 0.01 && $crossings == 3}] \
            "pm $pm at [format %.6g $found_fc] Hz ($crossings crossings), expected $least at [format %g $least_fc] Hz"
    }

    # MARGIN REFUSES BAD ROWS
    set flat {}
    foreach f [loop_test_grid] {
        lappend flat [list $f {10 -1}]
    }
    foreach {case rows text} [list \
        two_rows {{1e3 {10 0}} {1e4 {0.5 -0.5}}} {needs at least 3 frequencies} \
        frequency_repeated {{1e3 {10 0}} {1e4 {2 -1}} {1e4 {0.5 -0.5}}} {frequencies must rise} \
        frequency_falling {{1e4 {10 0}} {1e3 {2 -1}} {1e5 {0.5 -0.5}}} {frequencies must rise} \
        frequency_zero {{0 {10 0}} {1e3 {2 -1}} {1e4 {0.5 -0.5}}} {frequencies must rise} \
        unity_at_start {{1e3 {0 1}} {1e4 {0.5 -0.5}} {1e5 {0.1 -0.1}}} {not above 1} \
        below_unity_at_start {{1e3 {0.5 0}} {1e4 {2 -1}} {1e5 {0.1 -0.1}}} {not above 1} \
        no_crossing $flat {stays above 1} \
    ] {
        result loop_gain.margin_refuses_$case [loop_test_refuses {phase_margin $rows} $text] \
            "no error with \"$text\" for [string range $rows 0 200]"
    }
}} $root

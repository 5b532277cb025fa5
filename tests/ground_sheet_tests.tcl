# THE NOTCH READER
# bench/notch.tcl on hand-written sweeps: a notch just inside and just outside each edge of 60 to 100 GHz, a
# recovery just under and just over 0.5 %, two notches, a dip deeper first and deeper last, and broken inputs.
source [file join $root bench notch.tcl]
set rise 0.005
foreach {case file inside} {
    at_60.5ghz notch_at_60.5ghz.dat 1
    at_59.5ghz notch_at_59.5ghz.dat 0
    at_99.5ghz notch_at_99.5ghz.dat 1
    at_100.5ghz notch_at_100.5ghz.dat 0
} {
    if {[catch {notch_find [notch_read [file join $cases_dir $file]] $rise} notches]} {
        result notch.$case 0 $notches
        continue
    }
    set found [notch_in_band $notches 60e9 100e9]
    result notch.$case [expr {[llength $notches] == 1 && [llength $found] == $inside}] \
        "notches $notches, [llength $found] between 60 and 100 GHz, expected $inside"
}
foreach {case file count} {rise_under notch_rise_under.dat 0 rise_over notch_rise_over.dat 1 two notch_two.dat 2 falling notch_falling.dat 0} {
    set notches [notch_find [notch_read [file join $cases_dir $file]] $rise]
    result notch.$case [expr {[llength $notches] == $count}] "notches $notches, expected $count"
}
set notches [notch_find [notch_read [file join $cases_dir notch_two.dat]] $rise]
result notch.two_frequencies [expr {[lindex $notches 0 0] == 65e9 && [lindex $notches 1 0] == 80e9}] "notches $notches, expected 65 and 80 GHz"
set reference [notch_read [file join $cases_dir notch_reference.dat]]
foreach {case file frequency} {dip_deep_first notch_dip_deep_first.dat 65e9 dip_deep_last notch_dip_deep_last.dat 75e9} {
    lassign [notch_dip [notch_read [file join $cases_dir $file]] $reference] at ratio
    result notch.$case [expr {$at == $frequency && abs($ratio - 0.9) < 1e-9}] "dip at $at Hz, ratio $ratio; expected $frequency Hz and 0.9"
}
foreach {case file text} {
    missing no_such_sweep.dat {no sweep}
    empty notch_empty.dat {fewer than the three}
    two_points notch_two_points.dat {fewer than the three}
    garbled notch_garbled.dat {"3,80" is not a number}
    nan notch_nan.dat {"nan" is not a number}
    three_fields notch_three_fields.dat {not a frequency and a value}
    frequency_back notch_frequency_back.dat {does not rise}
    negative notch_negative.dat {below zero}
} {
    set status [catch {notch_read [file join $cases_dir $file]} message]
    result notch.$case [expr {$status && [string first $text $message] >= 0}] "status $status: $message"
}
set sweep [notch_read [file join $cases_dir notch_falling.dat]]
foreach {case file text} {reference_shifted notch_reference_shifted.dat {differ in frequency} reference_short notch_reference_short.dat {hold 5 and 4 points}} {
    set status [catch {notch_dip $sweep [notch_read [file join $cases_dir $file]]} message]
    result notch.$case [expr {$status && [string first $text $message] >= 0}] "status $status: $message"
}

# THE UPPER GROUND SHEET FROM 40 TO 120 GHZ
# The upper bypass halves sit on the upper Metal5 sheet, which reaches the lower sheet through the joins at the
# row's ends and the stitches between units. study/mismatch/strip_copy.tcl writes copies with that ladder (the
# default), without the stitches (--no-stitches) and with the halves grounded at their plates (--grounded-halves),
# each at one, two and three times the bar rule's inductance, and bench/array_sp.sp (npn_mirror_degen, 1 mA a unit)
# or bench/cell_sp.sp (stage_bias, biased by the cell) reads |h21| from 40 to 120 GHz. Held:
# - no notch between 60 and 100 GHz with the stitches, at one and two times the rule (a local minimum of |h21|
#   that recovers by 0.5 %);
# - |h21| at 80 GHz within 5 % of the copy with grounded halves, at one and two times the rule;
# - MSG at 80 GHz of npn_mirror_degen without Magic's wiring capacitance within 0.5 dB of one unit without
#   degeneration (bench/unit_plain.sp), since MSG does not change with the number of units in parallel;
# - the copy without the stitches dips (its least |h21| against the grounded copy's) within 10 % of the two
#   branches' anti-resonance by hand, at one and two times the rule.
# At three times the rule the notch and the dip are printed.
#
# Hand value. Without the stitches the upper sheet is a tree: the join at each end carries four units' current
# and the run of sheet left of output k (k = 0 to 3, mirrored on the right) 4 - k of them, so with every unit
# alike the shared inductance is Lc = sum (L n^2) / 8^2 over the pieces. Each unit sees 8 Lc in its upper half.
# The halves are cap_rfcmim of 7 x 14 um, wfeed 5.8 um: C = 1.5 fF/um2 x 98 + 0.04 fF/um x 42 = 148.68 fF, and in
# series lplate + lfeed - lskin = 5.915 + 3.294 - 2.159 = 7.05 pH, with Lskin beside Rskin (0.253 ohm) adding
# about 0.13 pH near 75 GHz, so 7.18 pH. The upper branch holds the plate's run up (E0.up) and 8 Lc, the lower one
# the run down (E0.down). Two series L-C branches of equal C anti-resonate at f = sqrt(2 / (C (L1 + L2))) / 2 pi.
set cap_ff 148.68
set cap_series_ph 7.18

proc ground_sheet_hand {table scale} {
    global cap_ff cap_series_ph
    set shared 0.0
    foreach {pieces carried} {
        {G.join0 G.sheet0.left G.join1 G.sheet7.right} 4
        {G.sheet0.right G.sheet1.left G.sheet7.left G.sheet6.right} 3
        {G.sheet1.right G.sheet2.left G.sheet6.left G.sheet5.right} 2
        {G.sheet2.right G.sheet3.left G.sheet5.left G.sheet4.right} 1
    } {
        foreach piece $pieces {
            set shared [expr {$shared + [lindex [rf_parasitics_row $table $piece] 2] * $carried * $carried}]
        }
    }
    set shared [expr {$shared / 64.0}]
    set up [lindex [rf_parasitics_row $table E0.up] 2]
    set down [lindex [rf_parasitics_row $table E0.down] 2]
    set branches [expr {$scale * ($up + $down + 8 * $shared) + 2 * $cap_series_ph}]
    return [list [expr {sqrt(2.0 / ($cap_ff * 1e-15 * $branches * 1e-12)) / (2 * acos(-1))}] $shared]
}

# A copy of netlist in build/tests by strip_copy.tcl with the table and options, or an error
proc ground_sheet_copy {name netlist table options} {
    global root writer
    set copy [file join $root build tests $name.spice]
    file mkdir [file dirname $copy]
    if {[catch {exec tclsh $writer $netlist $table $copy --extracted {*}$options 2>@1} message]} {
        error "strip_copy.tcl: $message"
    }
    return $copy
}

# Runs deck on a copy and returns {h21 msg_db sweep} at 80 GHz and from 40 to 120 GHz, or an error
proc ground_sheet_run {name copy deck cell} {
    global root
    lassign [extracted_run $name $copy $deck $cell] status output
    set figures [figures_read $output {f80_ghz h21 msg_db}]
    if {abs([dict get $figures f80_ghz] - 80.0) > 1e-6} {
        error "point 80 of the sweep lies at [dict get $figures f80_ghz] GHz"
    }
    return [list [dict get $figures h21] [dict get $figures msg_db] [notch_read [file join $root build tests $name h21.dat]]]
}

# The checks above on one cell's copies, named prefix.*
proc ground_sheet_checks {prefix netlist table deck cell} {
    global rise
    set runs [dict create]
    foreach {copy options} {
        stitched_1 {} stitched_2 {--inductance-scale 2} stitched_3 {--inductance-scale 3}
        unstitched_1 --no-stitches unstitched_2 {--no-stitches --inductance-scale 2} unstitched_3 {--no-stitches --inductance-scale 3}
        grounded_1 --grounded-halves grounded_2 {--grounded-halves --inductance-scale 2} grounded_3 {--grounded-halves --inductance-scale 3}
    } {
        if {[catch {ground_sheet_run ${prefix}_$copy [ground_sheet_copy ${prefix}_$copy $netlist $table $options] $deck $cell} run]} {
            result $prefix.$copy\_ran 0 $run
            continue
        }
        dict set runs $copy $run
    }
    foreach scale {1 2 3} {
        if {![dict exists $runs stitched_$scale] || ![dict exists $runs grounded_$scale] || ![dict exists $runs unstitched_$scale]} {
            continue
        }
        lassign [dict get $runs stitched_$scale] h21 msg sweep
        lassign [dict get $runs grounded_$scale] h21_grounded msg_grounded sweep_grounded
        lassign [dict get $runs unstitched_$scale] h21_unstitched msg_unstitched sweep_unstitched
        set notches [notch_find $sweep $rise]
        set in_band [notch_in_band $notches 60e9 100e9]
        lassign [notch_dip $sweep $sweep_grounded] dip_at dip
        lassign [notch_dip $sweep_unstitched $sweep_grounded] unstitched_at unstitched_dip
        if {[catch {ground_sheet_hand $table $scale} hand_figures]} {
            result $prefix.hand_$scale\x 0 $hand_figures
            continue
        }
        lassign $hand_figures hand shared
        set text [lmap notch $notches {format "%.1f GHz (recovers %.1f %%)" [expr {[lindex $notch 0] / 1e9}] [expr {100 * [lindex $notch 2]}]}]
        puts [format "     %s at %d times the rule: stitched h21 %.4f, MSG %.3f dB; grounded halves %.4f, %.3f dB; unstitched %.4f, %.3f dB" \
            $prefix $scale $h21 $msg $h21_grounded $msg_grounded $h21_unstitched $msg_unstitched]
        puts [format "     %s at %d times the rule: stitched notches %s; dip against the grounded copy %.1f %% at %.1f GHz; unstitched %.1f %% at %.1f GHz, hand %.1f GHz (Lc %.2f pH)" \
            $prefix $scale [expr {[llength $text] ? [join $text ", "] : "none"}] [expr {100 * ($dip - 1)}] [expr {$dip_at / 1e9}] \
            [expr {100 * ($unstitched_dip - 1)}] [expr {$unstitched_at / 1e9}] [expr {$hand / 1e9}] $shared]
        if {$scale == 3} {
            continue
        }
        result $prefix.notch_$scale\x [expr {[llength $in_band] == 0}] "notches between 60 and 100 GHz at $scale times the rule: $text"
        result $prefix.h21_grounded_$scale\x [figure_within $h21 $h21_grounded 5] \
            "h21 at 80 GHz $h21 with the stitches, $h21_grounded with the halves grounded at their plates, within 5 %"
        result $prefix.unstitched_dip_$scale\x [figure_within $unstitched_at $hand 10] \
            "the copy without stitches dips at [expr {$unstitched_at / 1e9}] GHz, hand [expr {$hand / 1e9}] GHz, within 10 %"
    }
}

lassign [stage_bias_run unit_plain unit_plain $schematic {} [file join $root bench unit_plain.sp]] plain_status plain_output
if {[catch {figures_read $plain_output {ic_plain_ma h21_plain msg_plain_db}} plain]} {
    result degen.unit_plain 0 "ngspice exited $plain_status: $plain"
    set plain {}
}

set degen_table [file join $root build rf npn_mirror_degen.txt]
if {![file exists $degen] || ![file exists $degen_table]} {
    result degen.ground_inputs 0 "needs $degen and $degen_table"
} else {
    ground_sheet_checks degen $degen $degen_table array_sp.sp npn_mirror_degen
    # The copy without wiring capacitance of section The array at 80 GHz carries the stitched sheet too
    if {[dict exists $degen_sp rf_no_wiring msg_db] && [dict exists $plain msg_plain_db]} {
        set h21 [dict get $degen_sp rf_no_wiring h21]
        set msg [dict get $degen_sp rf_no_wiring msg_db]
        puts [format "     without wiring capacitance: stitched h21 %.4f, MSG %.3f dB; one unit without degeneration h21 %.4f, MSG %.3f dB" \
            $h21 $msg [dict get $plain h21_plain] [dict get $plain msg_plain_db]]
        result degen.msg_plain [within_points $msg [dict get $plain msg_plain_db] 0.5] \
            "MSG at 80 GHz $msg dB with the stitches and without wiring capacitance, [dict get $plain msg_plain_db] dB for a unit without degeneration, within 0.5 dB"
    } else {
        result degen.msg_plain 0 "no MSG of the copy without wiring capacitance, or of the unit without degeneration"
    }
}

# The stage bias cell's own extracted netlist, with Magic's wiring resistance of B, C and GND taken out, because the
# copy carries the drawn buses and sheets in their place (study/extracted/parasitic_copy.awk)
set cell_extracted [file join $root build extracted stage_bias_own.spice]
set cell_table [file join $root build rf stage_bias.txt]
set cell_copy [file join $root build tests stage_bias_no_ground_r.spice]
if {![file exists $cell_extracted] || ![file exists $cell_table]} {
    result stage_bias.ground_inputs 0 "needs $cell_extracted and $cell_table"
} elseif {[catch {exec awk -v what=R -v nets=B,C,GND -f [file join $root study extracted parasitic_copy.awk] $cell_extracted > $cell_copy} message]} {
    result stage_bias.ground_inputs 0 "parasitic_copy.awk: $message"
} else {
    ground_sheet_checks stage_bias $cell_copy $cell_table cell_sp.sp stage_bias
}

set root [file dirname [file dirname [file normalize [info script]]]]
set kit [file join $env(PDK_ROOT) ihp-sg13g2]
set magic [list magic -dnull -noconsole -rcfile [file join $kit libs.tech magic ihp-sg13g2.magicrc] [file join $root lib batch.tcl]]
set klayout [list klayout -zz]
set env(ANKERBIAS_ROOT) $root
set passed 0
set failed 0

# LISTED MISSES
# Cases that fail today stay in and are counted apart, so they don't fail the run.
set misses [dict create]
set handle [open [file join $root tests misses.txt]]
foreach line [split [read $handle] "\n"] {
    set line [string trim $line]
    if {$line ne "" && [string index $line 0] ne "#"} {
        dict set misses [lindex $line 0] [lrange $line 1 end]
    }
}
close $handle
set missed 0

proc result {case ok {detail ""}} {
    global passed failed missed misses
    if {$ok} {
        incr passed
        puts "pass $case"
        if {[dict exists $misses $case]} {
            puts "note $case is listed as a miss in tests/misses.txt and passes now"
        }
    } elseif {[dict exists $misses $case]} {
        incr missed
        puts "miss $case: $detail (listed: [dict get $misses $case])"
    } else {
        incr failed
        puts "FAIL $case: $detail"
    }
}

# Runs a command in its own folder under build/tests and returns its exit status, output and folder.
# With fresh 0 the folder is kept as the caller filled it.
proc run {folder command {settings {}} {fresh 1}} {
    global root
    set dir [file join $root build tests $folder]
    if {$fresh} {
        file delete -force $dir
    }
    file mkdir $dir
    set assignments {}
    dict for {name value} $settings {
        lappend assignments $name=$value
    }
    set here [pwd]
    cd $dir
    set status [catch {exec env {*}$assignments {*}$command < /dev/null 2>@1} output options]
    cd $here
    if {$status} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : 1}]
    }
    return [list $status $output $dir]
}

# GENERATOR PARAMETERS
lassign [run params $magic [list ANKERBIAS_RUN [file join $root tests params.tcl]]] status output
set cases 0
foreach line [split $output "\n"] {
    if {[regexp {^(pass|fail) (\S+?)(?:: (.*))?$} $line - verdict case detail]} {
        incr cases
        result $case [expr {$verdict eq "pass"}] $detail
    }
}
result params.ran [expr {$status == 0 && $cases > 0}] "Magic exited $status after $cases cases"

# UNIT COUNT READ BACK FROM THE LAYOUT
# The ring-presence check counts the emitter windows and fails when they differ from its list, where each size
# has one reference and its output units.
foreach units {8 3} {
    lassign [run count_$units $magic [list ANKERBIAS_RUN [file join $root tests unit_count.tcl] ANKERBIAS_UNITS $units]] status output dir
    set gds [file join $dir npn_mirror_$units.gds]
    if {$status != 0 || ![file exists $gds]} {
        result npn_mirror.count_$units 0 "build failed: [string range $output end-400 end]"
        continue
    }
    lassign [run count_$units/read [list {*}$klayout -r [file join $root lib ring_presence.py] -rd gds=$gds \
        -rd expected=[file join $root tests cases unit_count_expected.txt]]] status output
    set found [expr {[regexp {devices \(npn13G2 (\d+)\)} $output - count] ? $count : "none"}]
    result npn_mirror.count_$units [expr {$status == 0 && $found == $units + 1}] \
        "read back $found emitters, expected [expr {$units + 1}] (one reference and $units outputs): [string range $output end-300 end]"
}

# MIRROR DEVICES READ BACK FROM THE LAYOUT
# Expected counts come from the rows alone. A device unit has its own gate and its drain, a dummy has its gate
# on the source and its drain on the device beside it.
proc expected_devices {rows nets} {
    set expected [dict create]
    foreach row $rows {
        foreach {left right} $row {
            foreach {letter other} [list $left $right $right $left] {
                set device [expr {$letter eq "D" ? $other : $letter}]
                set drain [net_name $nets D$device]
                set gate [expr {$letter eq "D" ? [net_name $nets S] : [net_name $nets G$device]}]
                dict incr expected [list $gate [lsort [list $drain [net_name $nets S]]]]
            }
        }
    }
    return $expected
}

proc net_name {nets terminal} {
    return [expr {[dict exists $nets $terminal] ? [dict get $nets $terminal] : $terminal}]
}

# Counts sg13_hv devices by gate and channel nets in Magic's netlist. Any other X line fails the read.
proc extracted_devices {file} {
    set found [dict create]
    set handle [open $file]
    set lines [split [read $handle] "\n"]
    close $handle
    foreach line $lines {
        if {![string match X* $line]} {
            continue
        }
        if {![regexp {^X\S+ (\S+) (\S+) (\S+) \S+ sg13_hv_[np]mos .*w=(\S+) l=(\S+)} $line - drain gate source]} {
            error "unread device line \"$line\""
        }
        dict incr found [list $gate [lsort [list $drain $source]]]
    }
    return $found
}

foreach {case mirror} {
    pmos_two_rows {kind pmos w 1.0 l 1.0 rows {{D A B B A D} {D B A A B D}} ratio {A 1 B 1}}
    nmos_diode {kind nmos w 1.0 l 0.5 rows {{D A B B A D} {D A A A A D}} ratio {A 3 B 1} nets {S GND GA G DA G GB G DB OUT} straps {GND G OUT}}
} {
    lassign [run mirror_$case $magic [list ANKERBIAS_RUN [file join $root tests mirror_count.tcl] ANKERBIAS_MIRROR $mirror]] status output dir
    set netlist [file join $dir mirror.spice]
    if {$status != 0 || ![file exists $netlist]} {
        result mos_mirror.devices_$case 0 "build or extraction failed: [string range $output end-400 end]"
        continue
    }
    if {[catch {extracted_devices $netlist} found]} {
        result mos_mirror.devices_$case 0 $found
        continue
    }
    set nets [expr {[dict exists $mirror nets] ? [dict get $mirror nets] : {}}]
    set expected [expected_devices [dict get $mirror rows] $nets]
    set same [expr {[dict size $found] == [dict size $expected]}]
    dict for {key count} $expected {
        if {![dict exists $found $key] || [dict get $found $key] != $count} {
            set same 0
        }
    }
    result mos_mirror.devices_$case $same "extracted {gate {channel nets}} counts $found, expected $expected"
}

# PASSIVE VALUES OF THE EXTRACTED CELLS
# The netlists are the ones signoff simulates (signoff extract). ngspice runs them at tt and 27 C with the kit's
# models. The decap's hand value is 8 units of 13 x 13 um at the kit's cap_cmim coefficients, 1.5 fF/um2 of area
# and 0.04 fF/um of perimeter: 8 (1.5 x 169 + 0.04 x 52) = 2044.64 fF.
source [file join $root bench figure.tcl]
foreach cell {feed_resistor base_resistor decap npn_mirror_degen} {
    file delete [file join $root build extracted $cell.spice]
}
set here [pwd]
cd $root
set status [catch {exec signoff extract signoff/ankerbias.toml feed_resistor base_resistor decap npn_mirror_degen < /dev/null 2>@1} output]
cd $here
result passive.extract [expr {$status == 0}] $output

# Runs bench/deck on a copy of netlist in build/tests/folder, with cell on the deck's XDUT line in place of CELL.
# Returns ngspice's exit status and output.
proc extracted_run {folder netlist deck cell} {
    global root kit
    if {![file exists $netlist]} {
        return [list 1 "no extracted netlist $netlist"]
    }
    set dir [file join $root build tests $folder]
    file delete -force $dir
    file mkdir $dir
    file copy $netlist [file join $dir dut.spice]
    file copy [file join $kit libs.tech ngspice .spiceinit] [file join $dir .spiceinit]
    set text [text_read [file join $root bench $deck]]
    if {![regsub -line {^(XDUT .*) CELL$} $text "\\1 $cell" text]} {
        return [list 1 "bench/$deck has no XDUT line ending in CELL"]
    }
    set handle [open [file join $dir deck.sp] w]
    puts -nonewline $handle $text
    close $handle
    return [lrange [run $folder [list ngspice -b deck.sp] {PDK ihp-sg13g2} 0] 0 1]
}

foreach {cell deck figure target percent} {
    feed_resistor rppd_value.sp r_ohm 300 1
    base_resistor rppd_value.sp r_ohm 2400 1
    decap cmim_value.sp c_ff 2044.64 3
} {
    lassign [extracted_run value_$cell [file join $root build extracted $cell.spice] $deck $cell] status output
    if {[catch {figure_read $output $figure} value]} {
        result passive.$cell 0 "ngspice exited $status: $value"
        continue
    }
    result passive.$cell [figure_within $value $target $percent] "$figure = $value, expected $target within $percent %"
    puts "     $cell $figure = $value against $target ([format %+.2f [expr {100.0 * ($value / $target - 1)}]] %)"
}

# STAGE BIAS BENCHES AGAINST THE HAND CALCULATION
# Each bench runs on the schematic at tt, 27 C and 3.3 V with the kit's models, in a copy that gets the corner's
# libraries (cornerDIO for the antenna diode too), parameters and the netlist after its title line, as signoff gives
# them. The hand values and their
# derivation are in doc/stage_bias.rst, section Hand calculation. A factor of 2, a ratio error of the wrong sign,
# IREF counted twice or the supply step taken the wrong way round each lands outside the tolerance.
# The [spice] options of signoff/ankerbias.toml, for the decks that the tests write themselves
set spice_options ".option reltol=1e-4 rshunt=1e12"

proc stage_bias_run {case bench netlist params {deck ""}} {
    global root kit spice_options
    set dir [file join $root build tests stage_bias_$case]
    file delete -force $dir
    file mkdir $dir
    file copy [file join $kit libs.tech ngspice .spiceinit] [file join $dir .spiceinit]
    if {$deck eq ""} {
        set deck [file join $root bench $bench.sp]
    }
    set handle [open $deck]
    set lines [split [read $handle] "\n"]
    close $handle
    set header [list]
    foreach library {cornerMOShv.lib\ mos_tt cornerHBT.lib\ hbt_typ cornerRES.lib\ res_typ cornerCAP.lib\ cap_typ cornerDIO.lib\ dio_tt} {
        lappend header ".lib $library"
    }
    dict for {name value} $params {
        lappend header ".param $name=$value"
    }
    lappend header $spice_options ".temp 27" ".include $netlist"
    set handle [open [file join $dir deck.sp] w]
    puts $handle [join [linsert $lines 1 {*}$header] "\n"]
    close $handle
    lassign [run stage_bias_$case [list ngspice -b deck.sp] {PDK ihp-sg13g2} 0] status output
    return [list $status $output]
}

# 1 when value lies within spread of target, both in the figure's own unit
proc within_points {value target spread} {
    return [expr {abs($value - $target) <= $spread}]
}

# A dict of the named figures in text, or an error naming the first that can't be read
proc figures_read {text names} {
    set figures [dict create]
    foreach name $names {
        dict set figures $name [figure_read $text $name]
    }
    return $figures
}

set schematic [file join $root netlist stage_bias.spice]
set nominal {vdd 3.3 vcc 1.5 iref 100e-6}
lassign [stage_bias_run dc dc $schematic $nominal] status output
if {[catch {figures_read $output {iout_ma ratio_dev_pct bias_pct vce_max_v vce_qr_v vce_out_v}} figures]} {
    result stage_bias.dc_ran 0 "ngspice exited $status: $figures"
} else {
    result stage_bias.dc_ran 1
    dict with figures {
        result stage_bias.dc_iout [figure_within $iout_ma 8.0033 1] "iout_ma = $iout_ma, hand 8.0033 mA within 1 %"
        result stage_bias.dc_ratio [within_points $ratio_dev_pct 0.39 0.5] "ratio_dev_pct = $ratio_dev_pct, hand +0.39 % within 0.5"
        result stage_bias.dc_bias [figure_within $bias_pct 14.313 1] "bias_pct = $bias_pct, hand 14.313 % within 1 %"
        result stage_bias.dc_vce_output_greater [expr {$vce_out_v > $vce_qr_v && $vce_max_v == $vce_out_v
            && [figure_within $vce_max_v 1.5 0.1]}] "vce_max_v = $vce_max_v, output $vce_out_v V, QR $vce_qr_v V"
    }
}

# With C at 0 V the reference is the largest, so vce_max_v must pick the other side.
lassign [stage_bias_run dc_vcc_off dc $schematic [dict replace $nominal vcc 0]] status output
if {[catch {figures_read $output {vce_max_v vce_qr_v vce_out_v}} figures]} {
    result stage_bias.dc_vce_reference_greater 0 "ngspice exited $status: $figures"
} else {
    dict with figures {
        result stage_bias.dc_vce_reference_greater [expr {$vce_qr_v > $vce_out_v && $vce_max_v == $vce_qr_v}] \
            "vce_max_v = $vce_max_v, output $vce_out_v V, QR $vce_qr_v V"
    }
}

lassign [stage_bias_run supply supply $schematic $nominal] status output
if {[catch {figure_read $output iout_change_pct} change]} {
    result stage_bias.supply_change 0 "ngspice exited $status: $change"
} else {
    result stage_bias.supply_change [within_points $change 0.503 0.1] "iout_change_pct = $change, hand +0.503 % within 0.1"
}

# Releasing PD must not lift QR's collector above its rating, and neither edge may pulse the output beyond
# 5 % of its running current. The order of the power-down devices decides both.
lassign [stage_bias_run pd_step pd_step $schematic $nominal] status output
if {[catch {figures_read $output {iout_ma iout_peak_on_ma iout_peak_off_ma qc_max_v}} figures]} {
    result stage_bias.pd_step_ran 0 "ngspice exited $status: $figures"
} else {
    dict with figures {
        result stage_bias.pd_step_release [expr {$qc_max_v <= 1.6 && $iout_peak_on_ma <= 1.05 * $iout_ma}] \
            "after PD falls v(QC) peaks at $qc_max_v V and the output at $iout_peak_on_ma mA against $iout_ma mA"
        result stage_bias.pd_step_assert [expr {$iout_peak_off_ma <= 1.05 * $iout_ma}] \
            "after PD rises the output peaks at $iout_peak_off_ma mA against $iout_ma mA"
    }
}

# BASE FEED AGAINST RF AND ITS OWN CAPACITANCE
# Hand value in doc/stage_bias.rst, section Base feed: RF of 300.05 ohm with 0.384 fF at its BIAS end gives
# 299.55 - 17.35j ohm at 80 GHz. The imaginary part is held to 15 %, so a factor of 2 in the capacitance fails.
lassign [stage_bias_run feed feed $schematic $nominal] status output
if {[catch {figures_read $output {zfeed_ohm zfeed_im_ohm rin_b_min_ohm}} figures]} {
    result stage_bias.feed_ran 0 "ngspice exited $status: $figures"
} else {
    dict with figures {
        result stage_bias.feed_zfeed [figure_within $zfeed_ohm 299.55 1] "zfeed_ohm = $zfeed_ohm, hand 299.55 ohm within 1 %"
        result stage_bias.feed_reactance [figure_within $zfeed_im_ohm -17.35 15] "zfeed_im_ohm = $zfeed_im_ohm, hand -17.35 ohm within 15 %"
        result stage_bias.feed_rin_b [expr {$rin_b_min_ohm > 0 && $rin_b_min_ohm < $zfeed_ohm}] "rin_b_min_ohm = $rin_b_min_ohm"
        puts "     zfeed_ohm = $zfeed_ohm, zfeed_im_ohm = $zfeed_im_ohm, rin_b_min_ohm = $rin_b_min_ohm"
    }
}

# ARRAY GAIN AGAINST ONE UNIT BY S-PARAMETERS
# The gain bench reads Y-parameters of the eight degenerated units in the cell, bench/unit_gain.sp the
# S-parameters of one such unit with ideal bias. h21 and MSG don't depend on the unit count, so both must agree
# to 3 % and 0.3 dB. A swapped port turns MSG negative in dB, and a factor of 2 in either current fails.
lassign [stage_bias_run gain array_gain $schematic $nominal] status output
lassign [stage_bias_run unit_gain unit_gain $schematic $nominal [file join $root bench unit_gain.sp]] unit_status unit_output
if {[catch {figures_read $output {iunit_ma h21 msg_db}} cell]} {
    result stage_bias.gain_h21 0 "ngspice exited $status: $cell"
} elseif {[catch {figures_read $unit_output {ic_degen_ma h21_degen msg_degen_db}} unit]} {
    result stage_bias.gain_h21 0 "ngspice exited $unit_status: $unit"
} else {
    set h21 [dict get $cell h21]
    set msg_db [dict get $cell msg_db]
    set h21_degen [dict get $unit h21_degen]
    set msg_degen_db [dict get $unit msg_degen_db]
    result stage_bias.gain_bias [expr {[figure_within [dict get $cell iunit_ma] 1.0 0.5]
        && [figure_within [dict get $unit ic_degen_ma] 1.0 0.5]}] "cell [dict get $cell iunit_ma] mA a unit, unit deck [dict get $unit ic_degen_ma] mA"
    result stage_bias.gain_h21 [figure_within $h21 $h21_degen 3] "h21 = $h21 in the cell, $h21_degen by S-parameters, within 3 %"
    result stage_bias.gain_msg [within_points $msg_db $msg_degen_db 0.3] "msg_db = $msg_db in the cell, $msg_degen_db by S-parameters, within 0.3 dB"
}

# HEADROOM AGAINST THE RAIL AND THE PMOS OVERDRIVE
# vsd_pb_v must be the rail less v(CR), and vdsat of XPB lies between half and all of its gate overdrive
# (about 1/n of it in strong inversion), so a factor of 2 or the wrong device fails.
lassign [stage_bias_run headroom headroom $schematic $nominal] status output
if {[catch {figures_read $output {headroom_pb_v vsd_pb_v vdd_less_cr_v vdsat_pb_v vsg_pb_v vth_pb_v}} figures]} {
    result stage_bias.headroom_rail 0 "ngspice exited $status: $figures"
} else {
    dict with figures {
        set overdrive [expr {$vsg_pb_v - $vth_pb_v}]
        result stage_bias.headroom_rail [expr {abs($vsd_pb_v - $vdd_less_cr_v) < 1e-3
            && abs($headroom_pb_v - ($vsd_pb_v - $vdsat_pb_v)) < 1e-3}] "vsd_pb_v = $vsd_pb_v, rail less v(CR) $vdd_less_cr_v V"
        result stage_bias.headroom_vdsat [expr {$vdsat_pb_v > 0.5 * $overdrive && $vdsat_pb_v < $overdrive}] \
            "vdsat_pb_v = $vdsat_pb_v against an overdrive of $overdrive V"
    }
}

# QR'S INCREMENTAL RESISTANCE AGAINST THE HAND CALCULATION
# Hand value in doc/mismatch_study.rst, section Sigma check: Vt' / Ic + the model's 28 ohm of emitter resistance
# less the self-heating term a' rth Vce Vt' at QR's 1.21 V gives 52.0 ohm. The external 200 ohm is outside r, so
# counting it, or reading r per unit of the whole array, fails.
lassign [stage_bias_run unit_r unit_r $schematic $nominal] status output
if {[catch {figures_read $output {r_qr_ohm re_qr_ohm}} figures]} {
    result stage_bias.unit_r 0 "ngspice exited $status: $figures"
} else {
    dict with figures {
        result stage_bias.unit_r [figure_within $r_qr_ohm 52.0 5] "r_qr_ohm = $r_qr_ohm, hand 52.0 ohm within 5 %"
        result stage_bias.unit_re [figure_within $re_qr_ohm 200.25 1] "re_qr_ohm = $re_qr_ohm, rppd formula 200.25 ohm within 1 %"
    }
}

# START-UP AGAINST THE PMOS GATE'S CHARGE
# Hand value in doc/stage_bias.rst, section Start-up: 1.38 pF on PG, pulled by 10 uA past |Vth| = 0.69 V and
# then into a square-law diode with 0.79 V overdrive, settles to 2 % in 0.386 us.
lassign [stage_bias_run startup startup $schematic $nominal] status output
if {[catch {figure_read $output t_settle_us} settle]} {
    result stage_bias.startup_settle 0 "ngspice exited $status: $settle"
} else {
    result stage_bias.startup_settle [figure_within $settle 0.386 10] "t_settle_us = $settle, hand 0.386 us within 10 %"
    puts "     t_settle_us = $settle"
}

# The bound on the transient's length: a copy of the deck whose limit lies well under the 1700 or so points of a
# run must stop with an error and give no figure.
set handle [open [file join $root bench startup.sp]]
set text [read $handle]
close $handle
file mkdir [file join $root build tests]
set bounded [file join $root build tests startup_bound.sp]
set handle [open $bounded w]
puts $handle [string map {"if points > 20000" "if points > 1000"} $text]
close $handle
lassign [stage_bias_run startup_bound startup $schematic $nominal $bounded] status output
result stage_bias.startup_bound [expr {$status != 0 && [catch {figure_read $output t_settle_us}]
    && [string match "*more than 20000 points*" $output]}] "exited $status with a limit of 1000 points"

# LOOP PHASE MARGIN AGAINST THE RINGING AFTER A STEP
# bench/loop.tcl measures the margin on the schematic and on a copy without XCC (the uncompensated loop). A
# step of 1 uA into BIAS then rings at CR, and the ringing's period and decay must be those of the second-order
# loop with the same margin and crossover. A margin read with the wrong sense, or a crossover off by 2, fails.
source [file join $root bench loop_gain.tcl]
source [file join $root bench ringing.tcl]
set loop_dir [file join $root build tests stage_bias_loop]
file delete -force $loop_dir
file mkdir $loop_dir
set handle [open [file join $loop_dir header.spice] w]
foreach library {cornerMOShv.lib\ mos_tt cornerHBT.lib\ hbt_typ cornerRES.lib\ res_typ cornerCAP.lib\ cap_typ cornerDIO.lib\ dio_tt} {
    puts $handle ".lib $library"
}
dict for {name value} $nominal {
    puts $handle ".param $name=$value"
}
puts $handle $spice_options
puts $handle ".temp 27"
close $handle
set handle [open $schematic]
set text [read $handle]
close $handle
set handle [open [file join $loop_dir uncompensated.spice] w]
puts $handle [join [lsearch -all -inline -not -regexp [split $text "\n"] {^XCC }] "\n"]
close $handle
foreach {case netlist} [list compensated $schematic uncompensated [file join $loop_dir uncompensated.spice]] {
    set dir [file join $loop_dir $case]
    file mkdir $dir
    file copy -force [file join $kit libs.tech ngspice .spiceinit] [file join $dir .spiceinit]
    set status [catch {exec env PDK=ihp-sg13g2 SIGNOFF_HEADER=[file join $loop_dir header.spice] SIGNOFF_NETLIST=$netlist \
        SIGNOFF_DIR=$dir tclsh [file join $root bench loop.tcl] < /dev/null 2>@1} output]
    if {$status || [catch {figures_read $output {pm_deg fc_mhz}} loop]} {
        result stage_bias.loop_$case 0 "bench/loop.tcl: $output"
        continue
    }
    lassign [stage_bias_run loop_step_$case loop_step $netlist $nominal] status output
    set wave [file join $root build tests stage_bias_loop_step_$case loop_step.dat]
    if {[catch {waveform_read $wave 2 0} waveform]} {
        result stage_bias.loop_$case 0 "ngspice exited $status: $waveform"
        continue
    }
    lassign $waveform times cr
    set final [lindex $cr [lsearch -sorted -real -bisect $times 0.35e-6]]
    set before [lindex $cr [lsearch -sorted -real -bisect $times 0.099e-6]]
    set found [extremes $times $cr 0.1003e-6 0.2e-6]
    dict with loop {
        lassign [second_order $pm_deg [expr {$fc_mhz * 1e6}]] zeta fd decay
    }
    set predicted_overshoot [expr {100 * exp(-acos(-1) * $zeta / sqrt(1 - $zeta ** 2))}]
    if {$case eq "uncompensated"} {
        if {[catch {ringing $found $final} ring]} {
            result stage_bias.loop_uncompensated 0 "pm_deg = [dict get $loop pm_deg]: $ring"
            continue
        }
        lassign $ring period measured
        puts "     uncompensated: pm_deg = [dict get $loop pm_deg], fc_mhz = [dict get $loop fc_mhz], second order\
            [format %.4g [expr {$fd / 1e6}]] MHz with [format %.3f $decay] a period, ringing at CR\
            [format %.4g [expr {1e-6 / $period}]] MHz with [format %.3f $measured] a period"
        result stage_bias.loop_uncompensated [expr {abs($period * $fd - 1) <= 0.1 && abs($measured - $decay) <= 0.08}] \
            "pm_deg = [dict get $loop pm_deg], fc_mhz = [dict get $loop fc_mhz]: ringing at [format %.4g [expr {1e-6 / $period}]] MHz\
            with [format %.3f $measured] a period, second order [format %.4g [expr {$fd / 1e6}]] MHz with [format %.3f $decay]"
    } else {
        # The response falls towards its final value, so any extreme beyond it is overshoot.
        set overshoot 0
        foreach extreme $found {
            set beyond [expr {100 * ($final - [lindex $extreme 1]) / ($before - $final)}]
            if {$beyond > $overshoot} {
                set overshoot $beyond
            }
        }
        puts "     compensated: pm_deg = [dict get $loop pm_deg], fc_mhz = [dict get $loop fc_mhz], second order\
            overshoot [format %.2f $predicted_overshoot] %, at CR [format %.2f $overshoot] %, [llength $found] extremes"
        result stage_bias.loop_compensated [expr {abs($overshoot - $predicted_overshoot) <= 5}] \
            "pm_deg = [dict get $loop pm_deg]: overshoot [format %.2f $overshoot] % at CR, second order\
            [format %.2f $predicted_overshoot] %"
    }
}

# A bench on a netlist without the cell, or with a garbled device line, gives no figure.
set cases_dir [file join $root tests cases]
foreach {case netlist} [list missing_cell [file join $cases_dir stage_bias_missing.spice] \
        garbled_cell [file join $cases_dir stage_bias_garbled.spice] empty_value [file join $cases_dir stage_bias_empty_value.spice] \
        missing_file [file join $cases_dir no_such.spice]] {
    lassign [stage_bias_run $case dc $netlist $nominal] status output
    result stage_bias.dc_$case [catch {figure_read $output iout_ma}] "a figure came from a bad netlist: $status"
    foreach {bench deck figure} {gain array_gain h21 headroom headroom headroom_pb_v unit_r unit_r r_qr_ohm} {
        lassign [stage_bias_run ${bench}_$case $deck $netlist $nominal] status output
        result stage_bias.${bench}_$case [catch {figure_read $output $figure}] "a figure came from a bad netlist: $status"
    }
}

# THE FIGURE READER AND ITS COMPARISON
# Just inside and just past 1 % of 300 on both sides, and outputs that must not give a figure.
foreach {case value expected} {inside_high 302.99 1 past_high 303.01 0 inside_low 297.01 1 past_low 296.99 0} {
    result figure.within_$case [expr {[figure_within $value 300 1] == $expected}] "$value against 300 within 1 %"
}
foreach {case value expected} {inside_high 2.49 1 past_high 2.51 0 inside_low 1.51 1 past_low 1.49 0} {
    result figure.within_points_$case [expr {[within_points $value 2.0 0.5] == $expected}] "$value against 2.0 within 0.5"
}
result figure.read_several [expr {![catch {figures_read "a = 1\nb = 2" {a b}} pair] && $pair eq {a 1 b 2}}] "read \"$pair\""
result figure.read_several_missing [catch {figures_read "a = 1" {a b}}] "a figure read that the output lacks"
foreach {case file} {one figure_one garbled figure_garbled twice figure_twice nan figure_nan none figure_none} {
    set handle [open [file join $root tests cases $file.txt]]
    set text [read $handle]
    close $handle
    set refused [catch {figure_read $text r_ohm} value]
    if {$case eq "one"} {
        result figure.read_$case [expr {!$refused && $value == 299.2651}] "read \"$value\""
    } else {
        result figure.read_$case $refused "read \"$value\" from a bad output"
    }
}
result figure.read_empty [catch {figure_read "" r_ohm}] "a figure read from an empty output"

# SAMPLE STATISTICS
# x is 1 and 3 in two logs, so its mean is 2, its sigma (n - 1) sqrt(2) and its extremes 1 and 3 in either order.
set stats [file join $root bench sample_stats.awk]
foreach {case logs} {order_low_high {stats_one stats_three} order_high_low {stats_three stats_one}} {
    set files [lmap log $logs {file join $root tests cases $log.txt}]
    lassign [run stats_$case [list awk -f $stats {*}$files]] status output
    set line [lsearch -inline -regexp [split $output "\n"] {^x }]
    result sample_stats.$case [expr {$status == 0 && [llength $line] == 8
        && [lrange $line 1 3] eq {2 2 1.41421} && [lrange $line 6 7] eq {1 3}}] "exited $status, x line \"$line\""
}
foreach {case logs} {figure_missing {stats_one stats_no_y} garbled {stats_garbled} empty {stats_empty} missing_file {stats_missing}} {
    set files [lmap log $logs {file join $root tests cases $log.txt}]
    lassign [run stats_$case [list awk -f $stats {*}$files]] status output
    result sample_stats.$case [expr {$status != 0}] "exited $status: $output"
}

# THE RING-PRESENCE CHECK
# Each case is a GDS, an expected list, the exit status the check must give and a text its output must hold.
# ring_cases.tcl draws cases from the rings test cell and breaks each in one way. ring_synthetic.py draws small
# rings straight in GDS layers, among them a contact row with one gap just inside and just past the check's
# 1.0 um. The nested cases break two ptap rings around one device, the inner one at its side and the outer at a
# corner and the other way round, and the check must name the break of the inner one both times.
set ring_check [list {*}$klayout -r [file join $root lib ring_presence.py]]
set cases_dir [file join $root tests cases]
set ring_list [file join $cases_dir ring_cases_expected.txt]
set ring_gds [dict create rings [file join $root build gds rings.gds] garbled [file join $cases_dir garbled_layout.dat] \
    missing [file join $root build tests no_such.gds]]
foreach case {clean open_side open_corner metal_gap contact_gap npn_in_ntap pmos_in_ptap pmos_other_well no_ring ring_only
        nested_inner_side nested_inner_corner empty} {
    lassign [run ring_cases/$case $magic [list ANKERBIAS_RUN [file join $cases_dir ring_cases.tcl] ANKERBIAS_CASE $case]] status output dir
    dict set ring_gds $case [file join $dir $case.gds]
    if {$status != 0} {
        result ring_presence.draw_$case 0 "ring_cases.tcl failed: [string range $output end-400 end]"
    }
}
foreach {case arguments} {
    gap_at_limit {-rd case=contact_gap -rd gap=1.000}
    gap_past_limit {-rd case=contact_gap -rd gap=1.005}
    ptap_nmos_lv {-rd case=ptap_nmos_lv}
    ntap_pmos {-rd case=ntap_pmos}
    hierarchy {-rd case=hierarchy}
    no_contacts_four_strips {-rd case=no_contacts_four_strips}
    neighbour_bodytap_inside {-rd case=neighbour_bodytap_inside}
    ntap_neighbour_inside {-rd case=ntap_neighbour_inside}
    corner_gap {-rd case=corner_gap}
    corner_gap_full_metal {-rd case=corner_gap_full_metal}
    ntap_nsd_block {-rd case=ntap_nsd_block}
    ptap_pwell_block {-rd case=ptap_pwell_block}
    iso_pwell {-rd case=iso_pwell}
    gate_straddles_nwell {-rd case=gate_straddles_nwell}
    emitter_across_ring {-rd case=emitter_across_ring}
    poly_across_ring {-rd case=poly_across_ring}
    diffusion_neck {-rd case=diffusion_neck}
    sliver_overlap {-rd case=sliver_overlap}
} {
    lassign [run ring_cases/$case [list {*}$klayout -r [file join $cases_dir ring_synthetic.py] {*}$arguments -rd out=$case.gds]] status output dir
    dict set ring_gds $case [file join $dir $case.gds]
    if {$status != 0} {
        result ring_presence.draw_$case 0 "ring_synthetic.py failed: $output"
    }
}
foreach {case gds list code text} {
    built_rings         rings               ring_presence_expected.txt  0 {ring_presence rings: PASS, 2 devices (npn13G2 1, sg13_hv_pmos 1), 3 closed rings (ptap 1, ntap 2)}
    clean_case          clean               ring_cases_expected.txt     0 {ring_presence rings: PASS}
    open_side           open_side           ring_cases_expected.txt     1 {the ptap ring around it is broken on its side from (-4.350, -4.630) to (-4.350, 5.080) (open in diffusion, Metal1, contacts)}
    open_corner         open_corner         ring_cases_expected.txt     1 {the ptap ring around it is broken at the corner (-5.050, -5.030)}
    metal_gap           metal_gap           ring_cases_expected.txt     1 {broken on its side from (0.500, -5.030) to (-0.500, -5.030) (open in Metal1, contacts)}
    contact_gap         contact_gap         ring_cases_expected.txt     1 {(open in contacts)}
    npn_in_ntap         npn_in_ntap         ring_cases_expected.txt     1 {npn13G2 emitter at (0.000, 0.000): wrong kind of ring, it lies in a closed ntap ring and needs a closed ptap ring}
    pmos_in_ptap        pmos_in_ptap        ring_cases_expected.txt     1 {sg13_hv_pmos gate at (13.250, 1.000): wrong kind of ring, it lies in a closed ptap ring and needs a closed ntap ring}
    pmos_other_well     pmos_other_well     ring_cases_expected.txt     1 {sg13_hv_pmos gate at (13.250, 1.000): its closed ntap ring does not tap the NWell of the gate}
    no_ring             no_ring             ring_cases_expected.txt     1 {FAIL no closed rings}
    ring_only           ring_only           ring_cases_expected.txt     1 {FAIL no devices}
    empty               empty               ring_cases_expected.txt     1 {FAIL no devices}
    nested_inner_side   nested_inner_side   ring_cases_expected.txt     1 {broken on its side from (-4.350, -4.630) to (-4.350, 5.080)}
    nested_inner_corner nested_inner_corner ring_cases_expected.txt     1 {broken at the corner (-5.050, -5.030) of the ring (-5.050, -5.030)-(5.050, 5.480)}
    gap_at_limit        gap_at_limit        ring_cases_expected.txt     0 {ring_presence contact_gap: PASS}
    gap_past_limit      gap_past_limit      ring_cases_expected.txt     1 {broken on its side from (4.485, 0.300) to (4.480, 0.300) (open in contacts)}
    ptap_nmos_lv        ptap_nmos_lv        ring_cases_expected.txt     0 {ring_presence ptap_nmos_lv: PASS}
    ntap_pmos           ntap_pmos           ring_cases_expected.txt     0 {ring_presence ntap_pmos: PASS}
    hierarchy           hierarchy           ring_cases_expected.txt     0 {ring_presence hierarchy: PASS, 4 devices}
    no_contacts_four_strips no_contacts_four_strips ring_cases_expected.txt 1 {npn13G2 emitter at (5.000, 5.000): outside every closed ring}
    neighbour_bodytap_inside neighbour_bodytap_inside ring_cases_expected.txt 1 {(open in contacts)}
    ntap_neighbour_inside ntap_neighbour_inside ring_cases_expected.txt   1 {(open in contacts)}
    corner_gap          corner_gap          ring_cases_expected.txt     1 {broken at the corner (0.300, 0.300) of the ring (0.300, 0.300)-(9.700, 9.700) (open in contacts)}
    corner_gap_full_metal corner_gap_full_metal ring_cases_expected.txt 1 {broken at the corner}
    ntap_nsd_block      ntap_nsd_block      ring_cases_expected.txt     1 {the ntap ring around it is broken on its side from (7.000, 0.300) to (3.000, 0.300)}
    ptap_pwell_block    ptap_pwell_block    ring_cases_expected.txt     1 {the ptap ring around it is broken on its side from (7.000, 0.300) to (3.000, 0.300)}
    iso_pwell           iso_pwell           ring_cases_expected.txt     1 {lies over nBuLay in an isolated PWell}
    gate_straddles_nwell gate_straddles_nwell ring_cases_expected.txt   1 {the gate straddles the NWell edge}
    emitter_across_ring emitter_across_ring ring_cases_expected.txt     1 {lies across the tap diffusion of a ptap ring}
    poly_across_ring    poly_across_ring    ring_cases_expected.txt     1 {broken on its side from (5.200, 0.300) to (4.800, 0.300)}
    diffusion_neck      diffusion_neck      ring_cases_expected.txt     1 {FAIL npn13G2 emitter at (5.000, 5.000)}
    sliver_overlap      sliver_overlap      ring_cases_expected.txt     1 {FAIL npn13G2 emitter at (5.000, 5.000)}
    utf8_list           rings               ring_expected_utf8.txt      0 {ring_presence rings: PASS}
    latin1_list         rings               ring_expected_latin1.txt    1 {is not UTF-8 text}
    count_one_more      rings               ring_count_plus.txt         1 {device count differs from the expected list: npn13G2 1 found, 2 expected}
    count_one_less      rings               ring_count_minus.txt        1 {device count differs from the expected list: sg13_hv_pmos 1 found, 0 expected}
    garbled_gds         garbled             ring_presence_expected.txt  1 {is not readable as a layout}
    missing_gds         missing             ring_presence_expected.txt  1 {no GDS file at}
    garbled_list        rings               ring_expected_garbled.txt   1 {unreadable line 2 of}
    unknown_kind        rings               ring_expected_kind.txt      1 {unreadable line 2 of}
    listed_twice        rings               ring_expected_twice.txt     1 {lists rings twice}
    missing_list        rings               no_such_list.txt            1 {no expected list at}
    cell_not_listed     gap_past_limit      ring_presence_expected.txt  1 {does not list cell contact_gap}
} {
    # LANG=C reads files as ASCII unless the check names the encoding
    lassign [run ring_presence_$case [list {*}$ring_check -rd gds=[dict get $ring_gds $gds] -rd expected=[file join $cases_dir $list]] {LANG C LC_ALL C}] status output
    result ring_presence.$case [expr {$status == $code && [string first $text $output] >= 0}] \
        "exited $status (expected $code), output lacks \"$text\": [string range $output end-600 end]"
}

# RF PARASITICS OF VIA STACKS AND STRIPS
# rf_parasitics_cases.py draws every case's GDS and spec into one folder. R must agree with the hand value within
# 0.5 % and L within 1 %, by the bar rule L = 0.2 pH/um x l [ln(2 l / (w + t)) + 0.5 + 0.2235 (w + t) / l] with
# the kit LEF's thickness t: Metal2 to Metal5 0.45 um, TopMetal1 2.0 um. The hand values take the high corner's
# resistances (Metal2 to Metal5 0.103 ohm/sq, TopMetal1 0.021, Via1 to Via4 20 ohm a cut, TopVia1 4.0), and one
# strip and one stack repeat at the typical corner (0.088 ohm/sq, 9 ohm and 2.2 ohm a cut). Every bad input must
# exit non-zero with a message naming its fault and write no output.
set rf_klayout [list env KLAYOUT_PATH=[file join $kit libs.tech klayout] {*}$klayout]
set rf_check [list {*}$rf_klayout -r [file join $root lib rf_parasitics.py]]
lassign [run rf_parasitics_cases [list {*}$rf_klayout -r [file join $cases_dir rf_parasitics_cases.py] -rd out=.]] status output rf_dir
result rf_parasitics.draw [expr {$status == 0}] "rf_parasitics_cases.py exited $status: $output"

# The words of the one row of an rf_parasitics.py output whose name is name. A missing output, a missing or
# repeated row and an R or L that is not a finite number are errors.
proc rf_parasitics_row {path name} {
    if {![file readable $path]} {
        error "no output $path"
    }
    set found {}
    foreach line [split [text_read $path] "\n"] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] eq $name} {
            lappend found $words
        }
    }
    if {[llength $found] != 1} {
        error "[llength $found] rows named $name in $path"
    }
    set words [lindex $found 0]
    foreach value [lrange $words 1 2] {
        if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
            error "row $name of $path: \"$value\" is not a number"
        }
    }
    return $words
}

# Runs the check on one GDS and spec of the case folder, and returns its exit status, output and output file
proc rf_parasitics_run {folder gds spec {arguments {}} {settings {}}} {
    global rf_check rf_dir
    lassign [run rf_parasitics/$folder [list {*}$rf_check -rd gds=[file join $rf_dir $gds] \
        -rd spec=[file join $rf_dir $spec] -rd out=parasitics.txt {*}$arguments] $settings] status output dir
    return [list $status $output [file join $dir parasitics.txt]]
}

# R within 0.5 % and L within 1 % of the hand values, as the cases case_resistance and case_inductance
proc rf_parasitics_figures {case run name ohm ph} {
    lassign $run status output path
    if {$status != 0 || [catch {rf_parasitics_row $path $name} words]} {
        set why [expr {$status != 0 ? "exited $status: $output" : $words}]
        result $case\_resistance 0 $why
        result $case\_inductance 0 $why
        return
    }
    lassign $words - resistance inductance
    result $case\_resistance [figure_within $resistance $ohm 0.5] "R = $resistance ohm, hand $ohm ohm within 0.5 % ([lrange $words 3 end])"
    result $case\_inductance [figure_within $inductance $ph 1] "L = $inductance pH, hand $ph pH within 1 % ([lrange $words 3 end])"
}

set strips [rf_parasitics_run strips strips.gds strips.rf {-rd corner=high}]
# Metal2 2 um x 20 um: 0.103 x 20 / 2 = 1.030 ohm
# L = 0.2 x 20 x [ln(40 / 2.45) + 0.5 + 0.2235 x 2.45 / 20] = 4 x (2.79279 + 0.5 + 0.02738) = 13.281 pH
rf_parasitics_figures rf_parasitics.strip_metal2 $strips m2_run 1.030 13.281
# TopMetal1 2 um x 20 um, run drawn right to left: 0.021 x 20 / 2 = 0.2100 ohm
# L = 0.2 x 20 x [ln(40 / 4) + 0.5 + 0.2235 x 4 / 20] = 4 x (2.30259 + 0.5 + 0.04470) = 11.389 pH
rf_parasitics_figures rf_parasitics.strip_topmetal1 $strips tm1_run 0.2100 11.389
# Metal4 1 um x 10 um, run upwards: 0.103 x 10 / 1 = 1.030 ohm
# L = 0.2 x 10 x [ln(20 / 1.45) + 0.5 + 0.2235 x 1.45 / 10] = 2 x (2.62417 + 0.5 + 0.03241) = 6.3132 pH
rf_parasitics_figures rf_parasitics.strip_upright $strips upright_run 1.030 6.3132
# Metal3 2 um x 20 um with a 1 um neck, so the least width is 1 um: 0.103 x 20 / 1 = 2.060 ohm
# L = 0.2 x 20 x [ln(40 / 1.45) + 0.5 + 0.2235 x 1.45 / 20] = 4 x (3.31732 + 0.5 + 0.01620) = 15.334 pH
rf_parasitics_figures rf_parasitics.strip_neck $strips neck_run 2.060 15.334

# Metal2 to TopMetal1 through 4 Via2, 4 Via3, 4 Via4 and 2 TopVia1: 20 / 4 x 3 + 4.0 / 2 = 17.00 ohm
# From the top of Metal2 (1.88 + 0.45) to the bottom of TopMetal1 (6.16): l = 3.83 um; the smallest footprint is
# a 2 x 2 array of 0.19 um cuts 0.22 um apart, 0.60 x 0.60 um, so w + t = 1.2 um
# L = 0.2 x 3.83 x [ln(7.66 / 1.2) + 0.5 + 0.2235 x 1.2 / 3.83] = 0.766 x (1.85369 + 0.5 + 0.07003) = 1.8566 pH
set stacks [rf_parasitics_run stacks stacks.gds stacks.rf {-rd corner=high}]
rf_parasitics_figures rf_parasitics.stack $stacks a_stack 17.00 1.8566
# Metal4 to Metal5 of the same stack, 4 Via4: 20 / 4 = 5.000 ohm
# From the top of Metal4 (3.88 + 0.45) to the bottom of Metal5 (4.88): l = 0.55 um, under w + t = 1.2 um, so the row
# is marked short. L = 0.2 x 0.55 x [ln(1.1 / 1.2) + 0.5 + 0.2235 x 1.2 / 0.55] = 0.11 x (-0.08701 + 0.5 + 0.48764)
# = 0.09907 pH
rf_parasitics_figures rf_parasitics.stack_short $stacks a_metal4_metal5 5.000 0.09907
# Metal4 to Metal5 through a 3 x 3 array of Via4: 20 / 9 = 2.222 ohm
# l = 0.55 um under 0.4 x (w + t) = 0.4 x (1.01 + 1.01) = 0.808 um, so the row is marked very_short
# L = 0.2 x 0.55 x [ln(1.1 / 2.02) + 0.5 + 0.2235 x 2.02 / 0.55] = 0.11 x (-0.60779 + 0.5 + 0.82085) = 0.07844 pH
rf_parasitics_figures rf_parasitics.stack_very_short $stacks c_stack 2.222 0.07844
# The same Metal2 strip and stack at the typical corner: 0.088 x 20 / 2 = 0.8800 ohm, 9 / 4 x 3 + 2.2 / 2 = 7.850 ohm
rf_parasitics_figures rf_parasitics.strip_typical [rf_parasitics_run strips_typical strips.gds strips.rf] m2_run 0.8800 13.281
rf_parasitics_figures rf_parasitics.stack_typical [rf_parasitics_run stacks_typical stacks.gds stacks.rf] a_stack 7.850 1.8566

foreach {name case mark} {a_stack stack_long_unmarked {} a_metal4_metal5 stack_short_marked short c_stack stack_very_short_marked very_short} {
    set found [expr {[catch {rf_parasitics_row [lindex $stacks 2] $name} words] ? "none" : [lindex $words end]}]
    result rf_parasitics.$case [expr {$mark eq "" ? ![string match *short $found] : $found eq $mark}] \
        "row $name ends in $found, expected [expr {$mark eq "" ? "no mark" : $mark}]"
}

foreach {case gds spec arguments settings text} {
    missing_net         strips.gds  missing_net.rf          {} {} {missing_net.rf line 1 (strip gone nosuch metal2 0 1 20 1): no label names net nosuch}
    strip_leaves        strips.gds  strip_leaves.rf         {} {} {strip_leaves.rf line 1 (strip across u metal2 1 38 9 38): the strip leaves its shape from (2.000, 38.000) to (8.000, 38.000)}
    strip_end_outside   strips.gds  strip_end_outside.rf    {} {} {line 1 (strip long m2 metal2 0 1 25 1): the strip leaves its shape: X2 Y2 (25.000, 1.000) lies outside}
    strip_slanted       strips.gds  strip_slanted.rf        {} {} {line 1 (strip slant m2 metal2 0 0.5 20 1.5): the strip from (0.000, 0.500) to (20.000, 1.500) is not axis-parallel}
    strip_zero          strips.gds  strip_zero.rf           {} {} {line 1 (strip dot m2 metal2 5 1 5 1): zero length}
    strip_point_outside strips.gds  strip_point_outside.rf  {} {} {line 1 (strip away m2 metal2 50 50 60 50): X1 Y1 (50.000, 50.000) lies outside every metal2 shape of net m2}
    strip_other_net     strips.gds  strip_other_net.rf      {} {} {lies outside every metal2 shape of net tm1, on a metal2 shape of another net}
    unknown_layer       strips.gds  unknown_layer.rf        {} {} {line 1 (strip m9 m2 metal9 0 1 20 1): unknown layer metal9}
    unparsed            strips.gds  unparsed.rf             {} {} {line 1 (strip short_line m2 metal2 0 1 20): unparsed line}
    garbled_number      strips.gds  garbled_number.rf       {} {} {line 1 (strip bad m2 metal2 0 1 20 1x): '1x' is not a number}
    unknown_kind        strips.gds  unknown_kind.rf         {} {} {line 1 (wire w m2 metal2 0 1 20 1): unparsed line}
    name_twice          strips.gds  name_twice.rf           {} {} {line 2 (strip twice m2 metal2 0 1 10 1): name twice given twice}
    empty_spec          strips.gds  empty.rf                {} {} {holds no measurement}
    latin1_spec         strips.gds  latin1.rf               {} {} {cannot read spec}
    missing_spec        strips.gds  no_such.rf              {} {} {no spec file at}
    stack_empty_level   stacks.gds  stack_empty_level.rf    {} {} {line 1 (stack b_stack b 31.5 1.5 metal2 topmetal1): no via3 cut lies inside both the metal3 and the metal4 shape of net b}
    stack_upside_down   stacks.gds  stack_upside_down.rf    {} {} {line 1 (stack flipped a 1.5 1.5 topmetal1 metal2): zero or negative length}
    stack_one_metal     stacks.gds  stack_one_metal.rf      {} {} {line 1 (stack flat a 1.5 1.5 metal3 metal3): zero or negative length}
    stack_point_outside stacks.gds  stack_point_outside.rf  {} {} {line 1 (stack off a 10 1.5 metal2 topmetal1): X Y (10.000, 1.500) lies outside every metal3 shape of net a}
    garbled_gds         garbled.gds     strips.rf           {} {} {garbled.gds is not readable as a layout}
    truncated_gds       truncated.gds   strips.rf           {} {} {truncated.gds is not readable as a layout}
    no_top_cell         no_cell.gds     strips.rf           {} {} {no_cell.gds has 0 top cells}
    missing_gds         no_such.gds     strips.rf           {} {} {no GDS file at}
    label_off_shape     label_off.gds   strips.rf           {} {} {label 'm2' on 10/25 at (10.500, 1.000) names no metal2 shape}
    two_names_one_net   two_names.gds   strips.rf           {} {} {label 'p' on 10/25 at (1.000, 1.000) and label 'q' on 10/25 at (9.000, 1.000) name one net}
    missing_lef         strips.gds  strips.rf   {-rd lef=no_such.lef}       {} {cannot read the kit's technology LEF}
    lef_without_layer   strips.gds  strips.rf   {-rd lef=no_topmetal2.lef}  {} {no_topmetal2.lef has no layer TopMetal2}
    no_pdk_root         strips.gds  strips.rf   {}  {PDK_ROOT {}}               {PDK_ROOT is not set}
    unknown_corner      strips.gds  strips.rf   {-rd corner=hot}            {} {corner must be one of high, low, typical, got 'hot'}
    missing_rules       strips.gds  strips.rf   {-rd rules=no_such.tech}    {} {cannot read the kit's extraction rules}
} {
    set arguments [string map [list lef= lef=$rf_dir/] $arguments]
    lassign [rf_parasitics_run $case $gds $spec $arguments $settings] status output path
    result rf_parasitics.$case [expr {$status != 0 && [string first $text $output] >= 0 && ![file exists $path]}] \
        "exited $status, output lacks \"$text\" or an output was written: $output"
}

# THE BAR RULE AGAINST THE KIT'S RFCMIM FEED
# Each feed lead of an rfcmim PCell, measured as a strip, against lfeed_val of subckt cap_rfcmim in
# capacitors_mod.lib, 6.03468 + 0.0814268 w/um - 0.821243 ln(wfeed/um) / ln(1.55) pH, within 35 %. The model's
# Lfeed sits at MINUS, the Metal5 lead; PLUS is the TopMetal1 lead.
# w 7 um, l 10.35 um, the PCell's default wfeed of 3 um:
#   6.03468 + 0.0814268 x 7 - 0.821243 x 1.09861 / 0.43825 = 6.60467 - 2.05868 = 4.5460 pH
# w 16 um, l 16 um, wfeed 2 um:
#   6.03468 + 0.0814268 x 16 - 0.821243 x 0.69315 / 0.43825 = 7.33751 - 1.29889 = 6.0386 pH
foreach {case lfeed} {w7 4.5460 w16 6.0386} {
    lassign [rf_parasitics_run rfcmim_$case rfcmim_$case.gds rfcmim_$case.rf] status output path
    foreach lead {plus minus} {
        if {$status != 0 || [catch {rf_parasitics_row $path $lead\_lead} words]} {
            result rf_parasitics.rfcmim_$case\_$lead 0 [expr {$status != 0 ? "exited $status: $output" : $words}]
            continue
        }
        set inductance [lindex $words 2]
        result rf_parasitics.rfcmim_$case\_$lead [figure_within $inductance $lfeed 35] \
            "bar rule $inductance pH against lfeed_val $lfeed pH ([lrange $words 3 end])"
    }
}

# THE DEGENERATED ARRAY, EXTRACTED
# bench/array_rc.sp on the extracted npn_mirror_degen at tt and 27 C. Each emitter resistor is one rppd segment of
# 2 x 1.275 um, 260 x 1.275 / 2.006 + 2 x 35 / 2 = 200.25 ohm at the kit's typical sheet and head resistance, and
# QR's four such segments, two in parallel twice in series, give the same. Each bypass is two cap_cmim halves of
# 7 x 14 um, 2 (1.5 x 98 + 0.04 x 42) = 297.36 fF at the kit's typical coefficients. The caps are held on
# a copy without Magic's wiring capacitance, and the wiring beside them is printed. A factor of 2 in either, or a
# resistor read in the wrong unit, fails.
# A copy of a netlist without the lines that start with prefix
proc netlist_without {from to prefix} {
    set kept [lmap line [split [text_read $from] "\n"] {expr {[string match $prefix* $line] ? [continue] : $line}}]
    set handle [open $to w]
    puts $handle [join $kept "\n"]
    close $handle
}

set degen [file join $root build extracted npn_mirror_degen.spice]
set degen_bare [file join $root build tests npn_mirror_degen_no_wiring.spice]
set emitters {er e0 e1 e2 e3 e4 e5 e6 e7}
if {![file exists $degen]} {
    result degen.extracted 0 "no extracted netlist $degen"
} else {
    file mkdir [file dirname $degen_bare]
    netlist_without $degen $degen_bare Cw
    lassign [extracted_run degen_rc $degen array_rc.sp npn_mirror_degen] status output
    lassign [extracted_run degen_rc_no_wiring $degen_bare array_rc.sp npn_mirror_degen] bare_status bare_output
    foreach emitter $emitters {
        if {[catch {figure_read $output r_$emitter\_ohm} value]} {
            result degen.r_$emitter 0 "ngspice exited $status: $value"
        } else {
            result degen.r_$emitter [figure_within $value 200.25 1] "r_$emitter\_ohm = $value, expected 200.25 within 1 %"
        }
        if {$emitter eq "er"} {
            continue
        }
        if {[catch {figure_read $bare_output c_$emitter\_ff} value] || [catch {figure_read $output c_$emitter\_ff} wired]} {
            result degen.c_$emitter 0 "ngspice exited $bare_status and $status: $value"
        } else {
            result degen.c_$emitter [figure_within $value 297.36 3] "c_$emitter\_ff = $value, expected 297.36 within 3 %"
            puts "     $emitter: bypass $value fF, [format %.2f [expr {$wired - $value}]] fF more with the extracted wiring"
        }
    }
}

# The array at 80 GHz with the RF parasitics of the study. study/mismatch/strip_copy.tcl puts the drawn stacks,
# plates and B and C buses of build/rf/npn_mirror_degen.txt and the kit's cap_rfcmim halves into copies of the
# extracted netlist, and bench/array_sp.sp reads |h21| and MSG of the eight units at 1 mA each. Without Magic's
# wiring capacitance the array must give one schematic unit's figures (bench/unit_gain_rf.sp, with unit 0's stack
# and plate) within 5 % and 0.3 dB, because the buses' R and L are small against eight bases in parallel. A factor
# of 2 in a current or swapped ports fail. With the wiring the array is printed beside it, and its |h21| must lie
# below, because the wiring only adds capacitance.
set table [file join $root build rf npn_mirror_degen.txt]
set writer [file join $root study mismatch strip_copy.tcl]
set rf_ok [expr {[file exists $degen] && [file exists $table]}]
set degen_sp [dict create]
result degen.rf_inputs $rf_ok "needs $degen and $table (make build/rf/npn_mirror_degen.txt)"
if {$rf_ok} {
    set copies {}
    foreach {case from} [list rf $degen rf_no_wiring $degen_bare] {
        set copy [file join $root build tests npn_mirror_degen_$case.spice]
        set status [catch {exec tclsh $writer $from $table $copy --extracted 2>@1} message]
        result degen.$case\_copy [expr {$status == 0}] $message
        lappend copies $case $copy
    }
    set unit_params {}
    foreach {name piece} {stack E0.stack up E0.up down E0.down} {
        if {[catch {rf_parasitics_row $table $piece} words]} {
            result degen.unit_params 0 $words
            break
        }
        lappend unit_params ${name}_r [lindex $words 1] ${name}_l [lindex $words 2]p
    }
    lassign [stage_bias_run unit_rf unit_gain_rf $degen_bare $unit_params [file join $root bench unit_gain_rf.sp]] unit_status unit_output
    set figures [dict create]
    foreach {case copy} $copies {
        lassign [extracted_run degen_$case\_sp $copy array_sp.sp npn_mirror_degen] status output
        if {[catch {figures_read $output {iunit_ma h21 msg_db}} read]} {
            result degen.$case\_sp 0 "ngspice exited $status: $read"
        } else {
            dict set figures $case $read
            dict set degen_sp $case $read
        }
    }
    if {[catch {figures_read $unit_output {ic_unit_ma h21_unit msg_unit_db}} unit]} {
        result degen.unit_sp 0 "ngspice exited $unit_status: $unit"
    } elseif {[dict exists $figures rf_no_wiring] && [dict exists $figures rf]} {
        dict with unit {}
        set bare [dict get $figures rf_no_wiring]
        set wired [dict get $figures rf]
        result degen.sp_bias [expr {[figure_within [dict get $bare iunit_ma] 1.0 0.5] && [figure_within $ic_unit_ma 1.0 0.5]}] \
            "array [dict get $bare iunit_ma] mA a unit, unit deck $ic_unit_ma mA"
        result degen.sp_h21 [figure_within [dict get $bare h21] $h21_unit 5] "h21 = [dict get $bare h21] for the array, $h21_unit for one unit, within 5 %"
        result degen.sp_msg [within_points [dict get $bare msg_db] $msg_unit_db 0.3] "msg_db = [dict get $bare msg_db] for the array, $msg_unit_db for one unit, within 0.3 dB"
        result degen.sp_wiring [expr {[dict get $wired h21] < [dict get $bare h21]}] "h21 = [dict get $wired h21] with the wiring, [dict get $bare h21] without"
        puts "     at 80 GHz: one unit h21 $h21_unit, MSG $msg_unit_db dB; the array without wiring h21 [dict get $bare h21],\
 MSG [dict get $bare msg_db] dB; with it h21 [dict get $wired h21], MSG [dict get $wired msg_db] dB"
    }
}

# THE STUDY'S NETLIST WRITER
# study/mismatch/strip_copy.tcl on the schematic with a hand-written table of made-up values. In full it writes
# the C and B ladders (a stack, 8 segments and 8 straps each), each unit's stack and two plate pieces and the
# upper ground sheet (2 joins, 6 stitches and 15 runs of sheet), 81 resistors in all, and 16 cap_rfcmim halves, the
# 8 upper ones on the sheet's nodes GU0 to GU7; without the stitches 75 resistors; with the halves grounded at
# their plates 58; without the buses 24; bare none. Every other line of the schematic must come through
# unchanged, and --inductance-scale 3 turns E0's 5 pH stack into 15 pH. Each broken input must exit non-zero with
# its message and write nothing.
set writer_table [file join $cases_dir strip_copy_table.txt]
foreach {case options resistors upper} {
    full {} 81 8 no_stitches --no-stitches 75 8 grounded --grounded-halves 58 0 no_buses --no-buses 24 0 bare --bare 0 0
} {
    set copy [file join $root build tests strip_copy_$case.spice]
    file delete $copy
    set status [catch {exec tclsh $writer $schematic $writer_table $copy {*}$options 2>@1} message]
    if {$status || ![file exists $copy]} {
        result strip_copy.$case 0 "exited $status: $message"
        continue
    }
    set lines [split [text_read $copy] "\n"]
    set counted [llength [lsearch -all -regexp $lines {^R\S+ }]]
    set halves [llength [lsearch -all -regexp $lines {^XCE[0-9]+_(upper|lower) .* cap_rfcmim w=7u l=14u wfeed=5.8u$}]]
    set on_sheet [llength [lsearch -all -regexp $lines {^XCE([0-9]+)_upper \S+ GU\1 }]]
    set lost [lmap line [split [text_read $schematic] "\n"] {
        expr {[regexp {^X(Q|CE)[0-9]} $line] || $line in $lines ? [continue] : $line}}]
    result strip_copy.$case [expr {$counted == $resistors && $halves == 16 && $on_sheet == $upper && [llength $lost] == 0}] \
        "$counted resistors (expected $resistors), $halves halves (expected 16), $on_sheet upper halves on the sheet (expected $upper), lines lost: [lrange $lost 0 2]"
}
# Bypass caps on pieces of the emitter and ground nets, E0__pieceA and GND__sheetA, are the units' caps
set copy [file join $root build tests strip_copy_pieces.spice]
set status [catch {exec tclsh $writer [file join $cases_dir strip_copy_pieces.spice] $writer_table $copy --extracted 2>@1} message]
set lines [expr {$status ? {} : [split [text_read $copy] "\n"]}]
set halves [llength [lsearch -all -regexp $lines {^XCE[0-9]+_(upper|lower) .* cap_rfcmim }]]
result strip_copy.pieces [expr {!$status && $halves == 16 && [llength [lsearch -all -regexp $lines {^XCE[0-9][AB] }]] == 0}] \
    "exited $status, $halves halves (expected 16): $message"
set copy [file join $root build tests strip_copy_scaled.spice]
catch {exec tclsh $writer $schematic $writer_table $copy --inductance-scale 3 2>@1} message
set scaled [lsearch -inline -regexp [split [text_read $copy] "\n"] {^LE0_stack }]
result strip_copy.inductance_scale [expr {[lindex $scaled 3] == 1.5e-11}] "LE0_stack line: \"$scaled\""
foreach {case arguments text} [list \
    missing_table [list $schematic [file join $cases_dir no_such_table.txt]] {no parasitics table} \
    missing_entry [list $schematic [file join $cases_dir strip_copy_table_missing.txt]] {no entry B5.strap} \
    garbled_value [list $schematic [file join $cases_dir strip_copy_table_garbled.txt]] {garbled L_PH of B6.seg: 3,0} \
    no_bypass [list [file join $root netlist npn_mirror.spice] $writer_table] {no cap_cmim bypasses XQ0's emitter} \
    no_units [list [file join $root netlist ref_mirror.spice] $writer_table] {no array units XQ0, XQ1 and so on} \
    late_device [list [file join $cases_dir strip_copy_late_device.spice] $writer_table] {which must come last} \
    bad_scale [list $schematic $writer_table --inductance-scale none] {--inductance-scale takes a positive number} \
    missing_stitch [list $schematic [file join $cases_dir strip_copy_table_no_stitch.txt]] {no entry G.stitch4} \
    two_grounds [list [file join $cases_dir strip_copy_two_grounds.spice] $writer_table] {not on the other caps' GND} \
    bare_no_stitches [list $schematic $writer_table --bare --no-stitches] {go with the full set of pieces} \
] {
    set copy [file join $root build tests strip_copy_$case.spice]
    file delete $copy
    set status [catch {exec tclsh $writer {*}[linsert $arguments 2 $copy] 2>@1} message]
    result strip_copy.$case [expr {$status && [string first $text $message] >= 0 && ![file exists $copy]}] \
        "exited $status, expected \"$text\": $message"
}
set status [catch {exec tclsh $writer $schematic $writer_table 2>@1} message]
result strip_copy.usage [expr {$status && [string first usage $message] >= 0}] "exited $status: $message"

# THE STAR POINT OF THE DEGENERATED ARRAY
# QR's far end at 0 um, two outputs at 10 and 20 um, 0.01 ohm/um of return bus and 1 mA a tap. With the star at
# 15 um QR's path carries its own current over 15 um and the first output's over 5 um, 0.2 mV; the outputs drop
# 0.1 and 0.05 mV, so QR sits 0.125 mV above their mean. With the star at 5 um the drops are 0.05, 0.1 and
# 0.2 mV and QR sits 0.1 mV below, so npn_array takes 5 um whichever candidate comes first. A tap that is no
# number must stop it.
lappend auto_path [file join $root lib]
package require ankerbias
set drops [ankerbias::npn_rf_return_drops {0 10 20} 15 0.01]
result star.drops [expr {[llength $drops] == 3 && abs([lindex $drops 0] - 0.2) < 1e-9
    && abs([lindex $drops 1] - 0.1) < 1e-9 && abs([lindex $drops 2] - 0.05) < 1e-9}] "drops $drops, expected 0.2 0.1 0.05 mV"
foreach {case candidates} {first_far {15 5} first_near {5 15}} {
    lassign [ankerbias::npn_rf_star {0 10 20} $candidates 0.01] star offset
    result star.$case [expr {$star == 5 && abs($offset + 0.1) < 1e-9}] "star at $star um, QR $offset mV from the mean; expected 5 um and -0.1 mV"
}
result star.garbled [catch {ankerbias::npn_rf_star {0 x 20} {5 15} 0.01}] "a tap of x gave no error"

# THE KIT DEVICE WRITER REFUSES BAD INPUT
set kit_devices [list env KLAYOUT_PATH=[file join $kit libs.tech klayout] {*}$klayout -r [file join $root lib kit_devices.py]]
foreach {case arguments} {
    garbled_width {-rd device=rppd -rd w=2.x -rd l=2.0 -rd cell=bad -rd out=bad.gds}
    zero_length {-rd device=cmim -rd w=10 -rd l=0 -rd cell=bad -rd out=bad.gds}
    unknown_device {-rd device=rsil -rd w=2 -rd l=2 -rd cell=bad -rd out=bad.gds}
    no_cell_name {-rd device=rppd -rd w=2 -rd l=2 -rd out=bad.gds}
    no_output {-rd device=rppd -rd w=2 -rd l=2 -rd cell=bad}
} {
    lassign [run kit_devices_$case [list {*}$kit_devices {*}$arguments]] status output dir
    result kit_devices.$case [expr {$status != 0 && ![file exists [file join $dir bad.gds]]}] "exited $status: $output"
}

# A FAILING CELL SCRIPT FAILS THE BUILD
lassign [run batch_error $magic [list ANKERBIAS_RUN [file join $root tests cases failing_script.tcl]]] status output
result batch.script_error [expr {$status != 0}] "Magic exited $status after a script error"

source [file join $root tests feed_hand_tests.tcl]
source [file join $root tests loop_gain_tests.tcl]
source [file join $root tests ringing_tests.tcl]
source [file join $root tests open_own_tests.tcl]
source [file join $root tests parasitic_copy_tests.tcl]
source [file join $root tests ground_sheet_tests.tcl]
source [file join $root tests antenna_tests.tcl]
source [file join $root tests emitter_return_tests.tcl]

puts "$missed listed misses"
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]

# THE EMITTER RETURN FROM THE DRAWN SHAPES
# emitter_return_cases.py draws one output Q0 and QR. Q0's path is a 1 um Metal2 bar from its window's centre to
# the centre of two Via1 cuts, 11.505 squares, and its return two Via1 cuts, 0.47 squares of its far head's
# 1.96 um Metal1 pad, 39.4 squares of 1 um Metal2 to the tap stack and 2 x 2 cuts each of Via2, Via3 and Via4.
# Typical (0.110 and 0.088 ohm/sq, 9 ohm a cut):
#   path   11.505 x 0.088 + 9 / 2 = 5.512 ohm
#   return 9 / 2 + 0.47 x 0.110 + 39.4 x 0.088 + 3 x 9 / 4 = 4.5 + 0.052 + 3.467 + 6.75 = 14.769 ohm
# High (0.135 and 0.103 ohm/sq, 20 ohm a cut):
#   path   11.505 x 0.103 + 20 / 2 = 11.185 ohm
#   return 10 + 0.063 + 4.058 + 15 = 29.121 ohm
# Each within 1 %, where a Metal2 sheet taken twice would move the return by a quarter.
set emitter_klayout [list env KLAYOUT_PATH=[file join $kit libs.tech klayout] {*}$klayout]
set emitter_check [list {*}$emitter_klayout -r [file join $root lib emitter_return.py]]
lassign [run emitter_return_cases [list {*}$emitter_klayout -r [file join $cases_dir emitter_return_cases.py] -rd out=.]] \
    status output emitter_dir
result emitter_return.draw [expr {$status == 0}] "emitter_return_cases.py exited $status: $output"

# The path and own return of one unit's row in the check's output
proc emitter_row {output unit} {
    if {![regexp -line "^$unit\\s+(\\S+)\\s+(\\S+)\\s" $output -> path own]} {
        error "no row $unit"
    }
    return [list $path $own]
}

foreach {corner path_ohm return_ohm} {typical 5.512 14.769 high 11.185 29.121} {
    lassign [run emitter_return/bus_$corner [list {*}$emitter_check -rd gds=[file join $emitter_dir bus.gds] -rd units=1 \
        -rd corner=$corner -rd out=network.txt]] status output
    if {$status != 0 || [catch {emitter_row $output Q0} figures]} {
        result emitter_return.bus_${corner}_path 0 "exited $status: $output"
        result emitter_return.bus_${corner}_return 0 "exited $status: $output"
        continue
    }
    lassign $figures path own
    result emitter_return.bus_${corner}_path [figure_within $path $path_ohm 1] "path $path ohm, hand $path_ohm ohm within 1 %"
    result emitter_return.bus_${corner}_return [figure_within $own $return_ohm 1] "return $own ohm, hand $return_ohm ohm within 1 %"
}

# Refusals: each must exit non-zero, name its fault and write no network
foreach {case gds units text} [list \
    no_em_label no_em_label.gds 1 "no label names net EM" \
    open_return open_return.gds 1 "not on net GND" \
    no_resistor no_resistor.gds 1 "0 rppd heads on its emitter net" \
    two_taps two_taps.gds 1 "meets Metal5 at 2 places" \
    one_unit_more bus.gds 2 "the caller expects 2" \
    no_units_given bus.gds "" "give the number of output units" \
    units_garbled bus.gds 1x "give the number of output units" \
    garbled_gds [file join $cases_dir garbled_layout.dat] 1 "not readable as a layout" \
    missing_gds [file join $root build tests no_such.gds] 1 "no GDS file"] {
    set path [expr {[file pathtype $gds] eq "absolute" ? $gds : [file join $emitter_dir $gds]}]
    lassign [run emitter_return/$case [list {*}$emitter_check -rd gds=$path -rd units=$units -rd out=network.txt]] status output dir
    result emitter_return.refuses_$case [expr {$status != 0 && [string first $text $output] >= 0
        && ![file exists [file join $dir network.txt]]}] "exited $status: $output"
}

# THE COPY WRITER
# The made-up extracted netlist has Q0 and QR with Magic's resistors on e0, er, em and GND. The copy must keep
# GND's, drop the others, move the three far heads off GND, set postsim=0 on the five array resistors, join the
# cap and the capacitors of the dropped pieces to the emitter (EM's to QR's first middle head) and add every
# resistor of the network.
set emitter_copier [file join $root bench emitter_copy.tcl]
set copy_netlist [file join $cases_dir emitter_copy.spice]
lassign [run emitter_copy/network [list {*}$emitter_check -rd gds=[file join $emitter_dir bus.gds] -rd units=1 \
    -rd out=network.txt]] status output network_dir
set copy_network [file join $network_dir network.txt]
result emitter_copy.network [expr {$status == 0}] "exited $status: $output"

proc emitter_copy_run {case netlist network} {
    global emitter_copier
    lassign [run emitter_copy/$case [list tclsh $emitter_copier $netlist $network copy.spice --nodes nodes.txt]] status output dir
    set text ""
    if {[file exists [file join $dir copy.spice]]} {
        set text [text_read [file join $dir copy.spice]]
    }
    return [list $status $output $text $dir]
}

lassign [emitter_copy_run copy $copy_netlist $copy_network] status output text dir
set network_count [llength [regexp -all -inline -line {^R } [text_read $copy_network]]]
set checks [dict create \
    exit [expr {$status == 0}] \
    dropped [expr {![regexp -line {^Rw[0-7] } $text]}] \
    kept [expr {[regexp -all -line {^Rw(8|9|10|11|12) } $text] == 5}] \
    far_q0 [regexp -line {^X1 e0__label1xt0 ret_q0_far GND__label2xt2 rppd .* postsim=0$} $text] \
    far_qr [expr {[regexp -line {^X4 ret_qr_c_far em__label4xt2 GND__label2xt5 rppd .* postsim=0$} $text]
        && [regexp -line {^X5 ret_qr_d_far em__label4xt3 GND__label2xt5 rppd .* postsim=0$} $text]}] \
    first_pair [expr {[regexp -line {^X2 er__label3xt0 em__label4xt0 GND__label2xt3 rppd .* postsim=0$} $text]
        && [regexp -line {^X3 er__label3xt1 em__label4xt1 GND__label2xt3 rppd .* postsim=0$} $text]}] \
    cap [regexp -line {^X6 e0 GND__label2xt7 cap_cmim} $text] \
    capacitors [expr {[regexp -line {^Cw0 B e0 1e-16$} $text] && [regexp -line {^Cw1 GND em__label4xt0 2e-15$} $text]}] \
    network [expr {[llength [regexp -all -inline -line {^Rret[0-9]+ } $text]] == $network_count && $network_count > 0}] \
    tap [regexp -line {^Rret[0-9]+ (GND \S+|\S+ GND) } $text] \
    nodes [expr {[file exists [file join $dir nodes.txt]]
        && [regexp -line {^Q0 e0 e0__label1xt0 GND__label2xt1 ret_q0_far$} [text_read [file join $dir nodes.txt]]]}]]
dict for {check ok} $checks {
    result emitter_copy.copy_$check $ok "exited $status: $output"
}

# Broken netlists and networks, written from the good ones into the case's folder
proc emitter_copy_broken {case source pattern replacement} {
    set dir [file join $::root build tests emitter_copy inputs]
    file mkdir $dir
    set path [file join $dir $case[file extension $source]]
    set channel [open $path w]
    puts -nonewline $channel [regsub -all -line $pattern [text_read $source] $replacement]
    close $channel
    return $path
}
foreach {case netlist network why} [list \
    no_reference [emitter_copy_broken no_reference $copy_netlist {^XQR .*$} ""] $copy_network "no reference XQR" \
    no_unit_resistor [emitter_copy_broken no_unit_resistor $copy_netlist {^X1 .*$} ""] $copy_network "0 rppd on XQ0's emitter" \
    no_array [emitter_copy_broken no_array $copy_netlist {^X.* npn13g2 .*$} ""] $copy_network "array units" \
    no_second_pair [emitter_copy_broken no_second_pair $copy_netlist {^X[45] .*$} ""] $copy_network "QR's second pair" \
    no_ground_port [emitter_copy_broken no_ground_port $copy_netlist {^\.subckt emitter_bus GND } {.subckt emitter_bus VSS }] \
        $copy_network "no port GND" \
    no_tap $copy_netlist [emitter_copy_broken no_tap $copy_network {^R GND (tap \S+|\S+ tap) .*$} ""] "reaches port tap" \
    garbled_network $copy_netlist [emitter_copy_broken garbled_network $copy_network {^(R \S+ \S+ \S+) \S+$} {\1 1.2.3}] \
        "not R GROUP NODE NODE OHM" \
    no_network $copy_netlist [file join $root build tests no_such_network.txt] "no network" \
    no_netlist [file join $root build tests no_such.spice] $copy_network "no extracted netlist"] {
    lassign [emitter_copy_run refuses_$case $netlist $network] status output text
    result emitter_copy.refuses_$case [expr {$status != 0 && [string first $why $output] >= 0 && $text eq ""}] \
        "exited $status: $output"
}

# THE ROWS ON THE COPY
# A limits file with corners tt and ss and rows at 27 C, 3.0 and 3.6 V (four conditions, ratio_typ one). Each
# case writes the copy's values and the extracted netlist's, and the judge must pass or fail and print what it
# must. The least and greatest are checked with the larger value at the first and at the last condition.
set judge [file join $root bench emitter_judge.tcl]
set judge_limits [file join $cases_dir emitter_judge_limits.toml]
set judge_where {{tt temp=27 vdd=3.0} {tt temp=27 vdd=3.6} {ss temp=27 vdd=3.0} {ss temp=27 vdd=3.6}}
proc judge_values {dir name values {header row,where,value,unit,netlist}} {
    set lines [list $header]
    foreach {row where value} $values {
        lappend lines "$row,$where,$value,-,layout"
    }
    set path [file join $dir $name]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}
proc judge_set {iout ratio_typ ratio_all} {
    global judge_where
    set values {}
    foreach where $judge_where value $iout {
        lappend values iout $where $value
    }
    lappend values ratio_typ tt $ratio_typ
    foreach where $judge_where value $ratio_all {
        lappend values ratio_all $where $value
    }
    return $values
}
set judge_reference [judge_set {8.0 8.0 8.0 8.0} 0.7 {0.5 0.5 0.5 0.5}]
proc judge_run {case copy {reference ""} {limits ""}} {
    global judge judge_reference judge_limits
    set dir [file join $::root build tests emitter_judge $case]
    file delete -force $dir
    file mkdir $dir
    set copy_path [judge_values $dir copy.csv $copy]
    set reference_path [judge_values $dir extracted.csv [expr {$reference eq "" ? $judge_reference : $reference}]]
    return [run emitter_judge/$case [list tclsh $judge $copy_path $reference_path \
        [expr {$limits eq "" ? $judge_limits : $limits}]] {} 0]
}

lassign [judge_run base [judge_set {8.0 8.1 7.9 8.0} 0.9 {0.5 0.9 0.4 1.0}]] status output
result emitter_judge.base [expr {$status == 0 && [regexp -line {^emitter_judge row ratio_all, met on the copy: 0\.4 at ss temp=27 vdd=3\.0 to 1 at ss temp=27 vdd=3\.6 } $output]
    && [regexp -line {^emitter_judge ratio_typ +tt +copy +0\.9 +extracted +0\.7 +change \+0\.2} $output]}] "exited $status: $output"
# The conditions sort ss before tt, so the greatest stands at the first and then at the last of them
foreach {case ratio_all least greatest} {
    greatest_first {0.5 0.4 2.5 0.6} {tt temp=27 vdd=3.6} {ss temp=27 vdd=3.0}
    greatest_last {0.5 2.5 0.4 0.6} {ss temp=27 vdd=3.0} {tt temp=27 vdd=3.6}
} {
    lassign [judge_run $case [judge_set {8.0 8.0 8.0 8.0} 0.7 $ratio_all]] status output
    result emitter_judge.$case [expr {$status == 0
        && [string first "ratio_all, met on the copy: 0.4 at $least to 2.5 at $greatest " $output] >= 0}] "exited $status: $output"
}

# Just inside and just past each limit
foreach {case iout ratio_typ ratio_all pass} {
    iout_over {8.0 8.801 8.0 8.0} 0.7 {0.5 0.5 0.5 0.5} 0
    iout_under_max {8.0 8.799 8.0 8.0} 0.7 {0.5 0.5 0.5 0.5} 1
    iout_under {8.0 8.0 7.199 8.0} 0.7 {0.5 0.5 0.5 0.5} 0
    iout_over_min {8.0 8.0 7.201 8.0} 0.7 {0.5 0.5 0.5 0.5} 1
    ratio_typ_over {8.0 8.0 8.0 8.0} 3.001 {0.5 0.5 0.5 0.5} 0
    ratio_typ_under_max {8.0 8.0 8.0 8.0} 2.999 {0.5 0.5 0.5 0.5} 1
    ratio_typ_under {8.0 8.0 8.0 8.0} -3.001 {0.5 0.5 0.5 0.5} 0
    ratio_typ_over_min {8.0 8.0 8.0 8.0} -2.999 {0.5 0.5 0.5 0.5} 1
    ratio_all_over {8.0 8.0 8.0 8.0} 0.7 {0.5 3.001 0.5 0.5} 0
    ratio_all_under_max {8.0 8.0 8.0 8.0} 0.7 {0.5 2.999 0.5 0.5} 1
    ratio_all_under {8.0 8.0 8.0 8.0} 0.7 {0.5 0.5 -3.001 0.5} 0
    ratio_all_over_min {8.0 8.0 8.0 8.0} 0.7 {0.5 0.5 -2.999 0.5} 1
} {
    lassign [judge_run $case [judge_set $iout $ratio_typ $ratio_all]] status output
    set ok [expr {$pass ? $status == 0 : $status != 0 && [string first "outside" $output] >= 0}]
    result emitter_judge.$case $ok "exited $status: $output"
}

# Missing and garbled figures, on either side
set good [judge_set {8.0 8.0 8.0 8.0} 0.7 {0.5 0.5 0.5 0.5}]
foreach {case copy reference text} [list \
    copy_missing_condition [lrange $good 3 end] "" "at 3 conditions" \
    reference_missing_condition $good [lrange $good 3 end] "at 3 conditions" \
    copy_missing_row [lrange $good 0 14] "" "row ratio_all at 0 conditions" \
    copy_garbled [lreplace $good 2 2 8.0x] "" "not a number" \
    copy_nan [lreplace $good 2 2 nan] "" "not a number" \
    copy_twice [concat $good [lrange $good 0 2]] "" "twice" \
    other_conditions [lreplace $good 1 1 {tt temp=-40 vdd=3.0}] "" "has no iout at tt temp=-40 vdd=3.0"] {
    lassign [judge_run $case $copy $reference] status output
    result emitter_judge.refuses_$case [expr {$status != 0 && [string first $text $output] >= 0}] "exited $status: $output"
}
# A sign-off run's values hold the mismatch rows, whose condition is quoted and holds a comma. They are read and
# passed over; an unterminated quote is refused.
set quoted [concat $good [list ratio_mc {"tt, 3sigma of 40 samples"} -5.5 ratio_mc {"tt, 3sigma of 40 samples"} 6.9]]
lassign [judge_run quoted_mismatch_rows $good $quoted] status output
result emitter_judge.quoted_mismatch_rows [expr {$status == 0}] "exited $status: $output"
lassign [judge_run refuses_open_quote $good [concat $good [list ratio_mc {"tt, 3sigma of 40 samples} 6.9]]] status output
result emitter_judge.refuses_open_quote [expr {$status != 0 && [string first "not row,where,value,unit,netlist" $output] >= 0}] \
    "exited $status: $output"

set dir [file join $root build tests emitter_judge files]
file delete -force $dir
file mkdir $dir
set good_path [judge_values $dir good.csv $good]
set headless [judge_values $dir headless.csv $good row,where,value]
set no_row_limits [file join $dir limits.toml]
set channel [open $no_row_limits w]
puts $channel [regsub {name = "ratio_all"} [text_read $judge_limits] {name = "ratio_most"}]
close $channel
foreach {case arguments text} [list \
    missing_copy [list [file join $dir no_such.csv] $good_path $judge_limits] "no values" \
    missing_limits [list $good_path $good_path [file join $dir no_such.toml]] "no limits file" \
    bad_header [list $headless $good_path $judge_limits] "not a values file" \
    row_not_in_limits [list $good_path $good_path $no_row_limits] "has no row ratio_all"] {
    lassign [run emitter_judge/$case [list tclsh $judge {*}$arguments]] status output
    result emitter_judge.refuses_$case [expr {$status != 0 && [string first $text $output] >= 0}] "exited $status: $output"
}

# MAGIC'S OWN DROPS
# On the made-up netlist: Q0's path is Rw0, 6.8 ohm; QR's the two heads' 4.0 and 4.1 ohm in parallel, 2.0247 ohm;
# EM 2.8 / 2 + 2.5 / 2 = 2.65 ohm. With 1 mA into Q0's far piece and 0.5 mA into each of QR's, the GND resistors
# give Q0 6.7895 mV and QR (3.1804 + 3.0) / 2 = 3.0902 mV. Each within 0.1 %.
set magic_drops [list [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}] \
    [file join $root study extracted magic_drops.py]]
set nodes [file join $root build tests emitter_copy copy nodes.txt]
lassign [run magic_drops [list {*}$magic_drops $copy_netlist $nodes]] status output
foreach {case pattern index hand} {
    q0_path {^Q0\s+(\S+)\s+(\S+)$} 1 6.8
    q0_return {^Q0\s+(\S+)\s+(\S+)$} 2 6.7895
    qr_path {^QR\s+(\S+)\s+(\S+)$} 1 2.0247
    qr_return {^QR\s+(\S+)\s+(\S+)$} 2 3.0902
    em {^EM\s+(\S+)()$} 1 2.65
} {
    set ok [expr {$status == 0 && [regexp -line $pattern $output -> first second]}]
    set value [expr {$ok ? ($index == 1 ? $first : $second) : ""}]
    result magic_drops.$case [expr {$ok && [figure_within $value $hand 0.1]}] "exited $status, $value against $hand: $output"
}
lassign [run magic_drops_missing [list {*}$magic_drops $copy_netlist [file join $root build tests no_such_nodes.txt]]] status output
result magic_drops.refuses_missing_nodes [expr {$status != 0 && [string first "no_such_nodes" $output] >= 0}] "exited $status: $output"

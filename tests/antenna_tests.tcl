# THE KIT'S ANTENNA RULES
# lib/antenna_check.py, which make antenna runs: the kit's KLayout DRC runner in antenna-only mode and the reader of
# its report. Each run here goes through the same script in its own folder under build/tests, and its last line is
# the verdict.
# - The block (build/gds/stage_bias.gds, which make unit builds) must pass. The deck runs here itself rather than
#   reusing make antenna's report, because make test runs the unit tests first.
# - The layout without the antenna diode (build/gds/stage_bias_nodiode.gds, the copy that make extracts) passes
#   too: PD's own wiring comes to at most 5.4 of Ant.b's 200 times its gate area.
# - tests/cases/antenna_pd_stub.patch, a deliberate test bug, leaves the diode out and runs PD's Metal4 track on
#   into a stub 4 um wide. The hand figure is 200 x 13.85 um2 of gate = 2770 um2 of metal, 692.5 um of stub
#   (doc/stage_bias.rst, section Antenna diode). Copies of cells/ and lib/ under build/tests take the patch with
#   the stub at 1400 um (the patch's own length, about twice the figure), at 760 um (1.1 times) and at 600 um
#   (0.87 times): the first two must fail on Ant.b alone, the last must pass.
# - The reader on hand-written reports, and the run on a stand-in runner that exits non-zero or sleeps past the
#   time limit.
set antenna_check [list python3 [file join $root lib antenna_check.py]]

# The last line of the script's output, before the line that exec adds on a non-zero exit
proc antenna_last_line {output} {
    set lines [lsearch -all -inline -not -exact [split [string trim $output] "\n"] "child process exited abnormally"]
    return [lindex $lines end]
}

# The verdict's violations as a dict of rule to count, from "FAIL N violations: RULE COUNT, ...; 0 in the other ..."
proc antenna_violations {line} {
    set found [dict create]
    if {[regexp {FAIL \d+ violations?: ([^;]*);} $line - list]} {
        foreach entry [split $list ","] {
            dict set found [lindex $entry 0] [lindex $entry 1]
        }
    }
    return $found
}

foreach {case gds top} {
    block stage_bias.gds stage_bias
    no_diode stage_bias_nodiode.gds stage_bias_nodiode
} {
    lassign [run antenna_$case [list {*}$antenna_check --gds [file join $root build gds $gds] --top $top \
        --run-dir [file join $root build tests antenna_$case antenna]]] status output
    set line [antenna_last_line $output]
    result antenna.$case [expr {$status == 0 && [regexp {: pass, 0 violations in each of the 31 rules} $line]}] \
        "exited $status: [string range $output end-600 end]"
}

# A copy of cells/, lib/ and the kit's cells under build/tests/antenna_CASE with the patch applied and the stub at
# length um, built by Magic. Returns the built GDS, or an error.
proc antenna_copy {case length} {
    global root magic
    set dir [file join $root build tests antenna_$case]
    file delete -force $dir
    file mkdir [file join $dir build gds]
    file copy [file join $root cells] [file join $root lib] $dir
    file copy [file join $root build gds kit] [file join $dir build gds]
    if {[catch {exec patch -s -p1 -d $dir < [file join $root tests cases antenna_pd_stub.patch] 2>@1} message]} {
        error "the patch did not apply: $message"
    }
    set script [file join $dir cells stage_bias.tcl]
    set handle [open $script]
    set text [read $handle]
    close $handle
    if {[regsub -all -line {^set stub_length 1400.0$} $text "set stub_length $length" text] != 1} {
        error "the patched script has no one line \"set stub_length 1400.0\""
    }
    set handle [open $script w]
    puts -nonewline $handle $text
    close $handle
    lassign [run antenna_$case $magic [list ANKERBIAS_RUN $script] 0] status output
    set gds [file join $dir build gds stage_bias.gds]
    if {$status != 0 || ![file exists $gds]} {
        error "Magic exited $status: [string range $output end-400 end]"
    }
    return $gds
}

foreach {case length flagged} {stub_1400um 1400.0 1 stub_760um 760.0 1 stub_600um 600.0 0} {
    if {[catch {antenna_copy $case $length} gds]} {
        result antenna.$case 0 $gds
        continue
    }
    lassign [run antenna_$case [list {*}$antenna_check --gds $gds --top stage_bias \
        --run-dir [file join $root build tests antenna_$case antenna]] {} 0] status output
    set line [antenna_last_line $output]
    if {$flagged} {
        # Every gate polygon on PD (ten for the six devices) over Metal4, and nothing but Ant.b
        set found [antenna_violations $line]
        set other [lsearch -all -inline -not -glob [dict keys $found] Ant.b_*]
        set metal4 [expr {[dict exists $found Ant.b_Metal4] ? [dict get $found Ant.b_Metal4] : 0}]
        set ok [expr {$status == 1 && $metal4 >= 6 && [llength $other] == 0}]
        set expected "Ant.b_Metal4 on at least the six gates of PD and no other rule but Ant.b"
    } else {
        set ok [expr {$status == 0 && [regexp {: pass, 0 violations in each of the 31 rules} $line]}]
        set expected "a pass"
    }
    result antenna.$case $ok "exited $status, expected $expected: [string range $output end-600 end]"
}

# THE READER ON HAND-WRITTEN REPORTS
foreach {case file pass text} {
    clean antenna_clean.lyrdb 1 {pass, 0 violations in each of the 31 rules}
    one_violation antenna_one_violation.lyrdb 0 {FAIL 1 violation: Ant.b_Metal3 1; 0 in the other 30 of 31 rules}
    missing no_such_report.lyrdb 0 {FAIL no report}
    empty antenna_empty.lyrdb 0 {FAIL empty report}
    garbled antenna_garbled.lyrdb 0 {FAIL unreadable report}
    truncated antenna_truncated.lyrdb 0 {FAIL unreadable report}
    no_antenna_categories antenna_no_categories.lyrdb 0 {FAIL the report holds none of the 31 categories}
    lacks_one antenna_lacks_one.lyrdb 0 {FAIL the report lacks 1 of the 31 antenna categories (Ant.i)}
    other_cell antenna_other_cell.lyrdb 0 {FAIL the report is of the top cell "mirror_min"}
    unknown_category antenna_unknown_category.lyrdb 0 {has an item of the unknown category}
} {
    lassign [run antenna_report_$case [list {*}$antenna_check --report [file join $cases_dir $file] --top stage_bias]] \
        status output
    set line [antenna_last_line $output]
    result antenna_report.$case [expr {$status == !$pass && [string first $text $line] >= 0}] \
        "exited $status, expected [expr {!$pass}] and \"$text\": $output"
}

# THE RUN ON A STAND-IN RUNNER (tests/cases/antenna_runner_stand_in.py)
foreach {case report runner_status sleep pass text} {
    clean antenna_clean.lyrdb 0 {} 1 {pass, 0 violations}
    exit_2_clean antenna_clean.lyrdb 2 {} 0 {FAIL the runner exited 2; the report: pass}
    exit_1_clean antenna_clean.lyrdb 1 {} 0 {FAIL the runner exited 1; the report: pass}
    exit_1_violation antenna_one_violation.lyrdb 1 {} 0 {FAIL 1 violation: Ant.b_Metal3 1}
    exit_0_violation antenna_one_violation.lyrdb 0 {} 0 {FAIL 1 violation: Ant.b_Metal3 1}
    exit_0_no_report {} 0 {} 0 {FAIL no report}
    timeout antenna_clean.lyrdb 0 30 0 {FAIL the runner ran past 2 s and was stopped}
} {
    set settings [list ANKERBIAS_STAND_IN_STATUS $runner_status ANKERBIAS_STAND_IN_SLEEP $sleep \
        ANKERBIAS_STAND_IN_REPORT [expr {$report eq "" ? "" : [file join $cases_dir $report]}]]
    set start [clock milliseconds]
    lassign [run antenna_runner_$case [list {*}$antenna_check --gds [file join $root build gds stage_bias.gds] \
        --top stage_bias --run-dir [file join $root build tests antenna_runner_$case antenna] --timeout 2 \
        --runner [file join $cases_dir antenna_runner_stand_in.py]] $settings] status output
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    set line [antenna_last_line $output]
    result antenna_run.$case [expr {$status == !$pass && [string first $text $line] >= 0 && $seconds < 15}] \
        "exited $status after $seconds s, expected [expr {!$pass}] and \"$text\": $output"
}
# Old reports do not count: a run whose runner writes nothing fails even where an earlier run left a clean report
set dir [file join $root build tests antenna_runner_stale antenna]
file delete -force $dir
file mkdir $dir
file copy [file join $cases_dir antenna_clean.lyrdb] [file join $dir stage_bias_stage_bias_antenna.lyrdb]
lassign [run antenna_runner_stale/run [list {*}$antenna_check --gds [file join $root build gds stage_bias.gds] \
    --top stage_bias --run-dir $dir --runner [file join $cases_dir antenna_runner_stand_in.py]]] status output
result antenna_run.stale_report [expr {$status == 1 && [string first {FAIL no report} [antenna_last_line $output]] >= 0}] \
    "exited $status: $output"

# TESTS OF bench/open_own.tcl
# Each case writes run folders from tests/cases/open_own_deck.sp into build/tests, with the value that the deck
# prints and the node that its nodeset names, and runs the check on them.
source [file join $root bench open_own.tcl]

# Writes a run folder of bench under build/tests/PREFIX_CASE/spec for each {name map} of runs, from deck with the
# map's strings put in, runs main on them and returns its status and result
proc own_case {prefix bench deck main case runs limits {cells ""}} {
    global root
    set dir [file join $root build tests ${prefix}_$case]
    file delete -force $dir
    set text [text_read [file join $root tests cases $deck]]
    foreach {name map} $runs {
        set run [file join $dir spec $bench $name]
        file mkdir $run
        set handle [open [file join $run run.sp] w]
        puts $handle [string map $map $text]
        close $handle
        set handle [open [file join $run cells.spice] w]
        puts -nonewline $handle $cells
        close $handle
    }
    file mkdir [file join $dir spec $bench]
    set status [catch {$main [file join $dir spec] $limits [file join $dir out] 2} result]
    return [list $status $result]
}

# Runs of the open bench as {name value node}; the node none leaves no renamed nodeset in the deck
proc open_own_case {case runs {limits ""}} {
    global root
    set maps {}
    foreach {name value node} $runs {
        set map [list @VALUE@ $value @NODE@ $node]
        if {$node eq "none"} {
            set map [linsert $map 0 {.nodeset v(n)=1 v(xdut.@NODE@_t)=0.3} {.nodeset v(n)=1}]
        }
        lappend maps $name $map
    }
    if {$limits eq ""} {
        set limits [file join $root tests cases open_own_limits.toml]
    }
    return [own_case open_own open open_own_deck.sp open_own_main $case $maps $limits]
}

# The greatest value and its condition, in both orders, and the limit from the table
foreach {case runs where} {
    greatest_first {a_cond 3.0 xq0 b_cond 1.0 xq0} a_cond
    greatest_last {a_cond 1.0 xq0 b_cond 3.0 xq0} b_cond
} {
    lassign [open_own_case $case $runs] status met
    set log [text_read [file join $root build tests open_own_$case out $where run.log]]
    result open_own.$case [expr {$status == 0 && $met == 1 && [figure_read $log iout_ua] == 3.0}] "status $status, $met"
}
result open_own.greatest_pairs [expr {[open_own_greatest {{a 1} {b 3} {c 2}}] eq {b 3}
    && [open_own_greatest {{a 3} {b 1}}] eq {a 3} && [open_own_greatest {{a 1} {b 3}}] eq {b 3}}] \
    "open_own_greatest picked the wrong pair"
result open_own.limit_from_table [expr {[open_own_limit [file join $root tests cases open_own_limits.toml] iref_open] == 5}] \
    "the limit read is not the table's 5"

# Just inside and just past the limit
foreach {case value met} {just_inside 4.9999 1 just_past 5.0001 0} {
    lassign [open_own_case $case [list a_cond $value xq0]] status result
    result open_own.$case [expr {$status == 0 && $result == $met}] "status $status, $result, expected $met"
}

# Failures: no folder, no renamed nodeset, a node that stays unknown, a garbled figure, no limit
foreach {case runs text} {
    no_folder {} "no run folder"
    no_nodeset {a_cond 1.0 none} "holds no renamed thermal nodeset"
    unknown_node {a_cond 1.0 xq9} "still finds no node"
    garbled_value {a_cond fish xq0} "gave no value"
} {
    lassign [open_own_case $case $runs] status message
    result open_own.refuses_$case [expr {$status == 1 && [string first $text $message] >= 0}] "status $status: $message"
}
set limits [file join $root build tests open_own_limits_none.toml]
set handle [open $limits w]
puts $handle "\[\[spec\]\]\nname = \"iout\"\nmax = 8.8"
close $handle
lassign [open_own_case no_limit {a_cond 1.0 xq0} $limits] status message
result open_own.refuses_no_limit [expr {$status == 1 && [string first "no numeric max" $message] >= 0}] "status $status: $message"
lassign [open_own_case missing_limits {a_cond 1.0 xq0} [file join $root build tests no_such_limits.toml]] status message
result open_own.refuses_missing_limits [expr {$status == 1 && [string first "no limits file" $message] >= 0}] "status $status: $message"

# THE FEED BENCH
# The same check with --feed on decks that stand in for the feed bench, with the cell's instances XA and XJ: the
# least zfeed_ohm and rin_b_min_ohm against zfeed's min in the limits table and zin_b_positive's in a second file.
proc feed_own_case {case runs} {
    global root
    set maps {}
    foreach {name value rin} $runs {
        lappend maps $name [list @VALUE@ $value @RIN@ $rin @NODE@ xq0]
    }
    set limits [list [file join $root tests cases open_own_limits.toml] [file join $root tests cases feed_own_limits.toml]]
    return [own_case feed_own feed feed_own_deck.sp feed_own_main $case $maps $limits]
}
foreach {case runs met} {
    least_first {a_cond 150 1.0 b_cond 300 5.0} 1
    least_last {a_cond 300 5.0 b_cond 150 1.0} 1
    zfeed_just_inside {a_cond 100.01 1.0} 1
    zfeed_just_past {a_cond 99.99 1.0} 0
    rin_just_inside {a_cond 300 0.001} 1
    rin_just_past {a_cond 300 -0.001} 0
    past_in_second_run {a_cond 300 1.0 b_cond 99.99 1.0} 0
} {
    lassign [feed_own_case $case $runs] status result
    result feed_own.$case [expr {$status == 0 && $result == $met}] "status $status, $result, expected $met"
}
foreach {case runs text} {
    no_folder {} "no run folder"
    garbled_value {a_cond fish 1.0} "gave no value"
} {
    lassign [feed_own_case $case $runs] status message
    result feed_own.refuses_$case [expr {$status == 1 && [string first $text $message] >= 0}] "status $status: $message"
}
result open_own.least_pairs [expr {[open_own_least {{a 1} {b 3} {c 2}}] eq {a 1}
    && [open_own_least {{a 3} {b 1}}] eq {b 1} && [open_own_least {{a 2} {b 2}}] eq {a 2}}] \
    "open_own_least picked the wrong pair"
result open_own.min_from_second_file [expr {[open_own_limit [list [file join $root tests cases open_own_limits.toml] \
    [file join $root tests cases feed_own_limits.toml]] zin_b_positive min] == 0}] "zin_b_positive's min is not the second file's 0"
set status [catch {open_own_limit [list [file join $root tests cases open_own_limits.toml]] zin_b_positive min} message]
result open_own.refuses_row_in_no_file [expr {$status && [string first "no numeric min" $message] >= 0}] "status $status: $message"

# THE DC BENCH
# --dc on decks that stand in for the dc bench under the folder dc_nodiode (make layout-iout): the least and greatest
# iout_ma against the row iout's 7.2 and 8.8 mA. The deck's cell holds XQ0 and XQ1, and the netlist written as the
# run's cells.spice names XQ0 to XQ2. A nodeset on XQ6, which that netlist lacks, is left out; one on XQ2, which it
# names but the deck does not hold, stays and fails.
proc dc_own_main_bench {spec limits out jobs} {
    return [dc_own_main $spec $limits $out $jobs dc_nodiode]
}
proc dc_own_case {case runs {other xq1}} {
    global root
    set maps {}
    foreach {name value} $runs {
        lappend maps $name [list @VALUE@ $value @OTHER@ $other]
    }
    set cells "* the cell as extracted\nXQ0 a unit\nXQ1 a unit\nXQ2 a unit\n"
    return [own_case dc_own dc_nodiode dc_own_deck.sp dc_own_main_bench $case $maps \
        [file join $root tests cases open_own_limits.toml] $cells]
}
foreach {case runs met} {
    inside_first_least {a_cond 7.5 b_cond 8.5} 1
    inside_last_least {a_cond 8.5 b_cond 7.5} 1
    min_just_inside {a_cond 7.2001} 1
    min_just_past {a_cond 7.1999} 0
    max_just_inside {a_cond 8.7999} 1
    max_just_past {a_cond 8.8001} 0
    low_in_second_run {a_cond 8.0 b_cond 7.1999} 0
    high_in_first_run {a_cond 8.8001 b_cond 8.0} 0
} {
    lassign [dc_own_case $case $runs] status result
    result dc_own.$case [expr {$status == 0 && $result == $met}] "status $status, $result, expected $met"
}
lassign [dc_own_case absent_device {a_cond 6.04} xq6] status result
set log [text_read [file join $root build tests dc_own_absent_device out a_cond run.log]]
set deck [text_read [file join $root build tests dc_own_absent_device out a_cond run.sp]]
result dc_own.absent_device_left_out [expr {$status == 0 && $result == 0 && [string first "v(xdut.xq6" $deck] < 0
    && [string first "v(xdut.xq0.t)=0.3" $deck] >= 0 && [figure_read $log iout_ma] == 6.04}] "status $status, $result"
foreach {case runs other text} {
    held_device_without_node {a_cond 8.0} xq2 "still finds no node"
    no_folder {} xq1 "no run folder"
    garbled_value {a_cond fish} xq1 "gave no value"
} {
    lassign [dc_own_case $case $runs $other] status message
    result dc_own.refuses_$case [expr {$status == 1 && [string first $text $message] >= 0}] "status $status: $message"
}

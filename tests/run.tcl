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
proc run {folder command {settings {}}} {
    global root
    set dir [file join $root build tests $folder]
    file delete -force $dir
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
foreach units {8 3} {
    lassign [run count_$units $magic [list ANKERBIAS_RUN [file join $root tests unit_count.tcl] ANKERBIAS_UNITS $units]] status output dir
    set gds [file join $dir npn_mirror_$units.gds]
    if {$status != 0 || ![file exists $gds]} {
        result npn_mirror.count_$units 0 "build failed: [string range $output end-400 end]"
        continue
    }
    lassign [run count_$units/read [list {*}$klayout -r [file join $root tests count_units.py] -rd gds=$gds]] status output
    set found [expr {[regexp {emitters (\d+)} $output - count] ? $count : "none"}]
    result npn_mirror.count_$units [expr {$status == 0 && $found == $units + 1}] \
        "read back $found emitters, expected [expr {$units + 1}] (one reference and $units outputs)"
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
    nmos_diode {kind nmos w 0.5 l 0.5 rows {{D A B B A D} {D A A A A D}} ratio {A 3 B 1} nets {S GND GA G DA G GB G DB OUT}}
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

# THE COUNTER REFUSES BAD INPUT
lassign [run counter_missing [list {*}$klayout -r [file join $root tests count_units.py] -rd gds=[file join $root build tests no_such.gds]]] status output
result count_units.missing_file [expr {$status != 0}] "exited $status on a missing file: $output"
lassign [run counter_garbled [list {*}$klayout -r [file join $root tests count_units.py] -rd gds=[file join $root tests cases garbled_layout.dat]]] status output
result count_units.garbled_file [expr {$status != 0}] "exited $status on a garbled file: $output"

# A FAILING CELL SCRIPT FAILS THE BUILD
lassign [run batch_error $magic [list ANKERBIAS_RUN [file join $root tests cases failing_script.tcl]]] status output
result batch.script_error [expr {$status != 0}] "Magic exited $status after a script error"

puts "$missed listed misses"
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]

# Runs in Magic through lib/batch.tcl. Each case names its generator in the file name of its table.
lappend auto_path [file join $env(ANKERBIAS_ROOT) lib]
package require ankerbias

proc empty_cell {} {
    box values -1000um -1000um 1000um 1000um
    select area
    set found [what -list]
    select clear
    return [expr {$found eq {{} {} {}}}]
}

foreach table [glob [file join $env(ANKERBIAS_ROOT) tests cases *_params.txt]] {
    set generator [string map {_params.txt ""} [file tail $table]]
    set handle [open $table]
    set lines [split [read $handle] "\n"]
    close $handle
    foreach line $lines {
        if {[string trim $line] eq "" || [string index [string trim $line] 0] eq "#"} {
            continue
        }
        if {[catch {lassign $line name params expected} message] || [llength $line] != 3} {
            puts "fail $generator.table: unreadable line \"$line\""
            continue
        }
        set case $generator.$name
        load case_$generator\_$name -force
        set failed [catch {ankerbias::$generator $params} message]
        if {$expected eq "ok"} {
            if {$failed} {
                puts "fail $case: refused with \"$message\""
            } elseif {[empty_cell]} {
                puts "fail $case: accepted but drew nothing"
            } else {
                puts "pass $case"
            }
        } elseif {!$failed} {
            puts "fail $case: accepted, expected \"$expected\""
        } elseif {[string first "$generator: " $message] != 0 || [string first $expected $message] < 0} {
            puts "fail $case: message \"$message\", expected \"$generator: ...$expected\""
        } elseif {![empty_cell]} {
            puts "fail $case: refused but drew into the cell"
        } else {
            puts "pass $case"
        }
    }
}

# Rows on signoff's own decks, with the npn13G2 thermal nodesets that signoff renames. signoff rewrites a bench's
# v(xdut.xq0.t) into v(xdut.xq0_t), a flat net name that the extracted netlist does not hold, so ngspice ignores
# the nodeset and the operating point fails at some conditions (signoff/pending, own:spec:iref_open_nodeset and
# the tool: row of ankerbias:spec:zfeed). This reruns every run folder of the open, the feed or the dc bench that
# a sign-off run or signoff sim left, in a copy with the names given back, and holds the open bench's iout_ua to
# the greatest that the row iref_open allows, the feed bench's zfeed_ohm and rin_b_min_ohm to the least that the
# rows zfeed and zin_b_positive allow, or the dc bench's iout_ma to the row iout's least and greatest.
#
#   tclsh bench/open_own.tcl [--feed | --dc] [--bench NAME] SPEC_DIR LIMITS OUT_DIR [JOBS]
#
# SPEC_DIR is the run's spec folder (build/signoff/ankerbias/spec), LIMITS the files that hold the rows, with
# commas between them (signoff/ankerbias.limits.toml, and signoff/ankerbias.toml for the project's rows). NAME is
# the bench's folder under SPEC_DIR when it is not open, feed or dc (dc_nodiode for make layout-iout).
# Each condition prints "open_own COND FIGURE = V", and a last line for each row gives the worst value with its
# condition. No folder, a deck with no renamed nodeset, a nodeset that ngspice still finds no node for, an ngspice
# error, a missing or garbled figure and a value past a limit all exit 1.
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench figure.tcl]

# The max (or min) of the [[spec]] table named row, from the first of the limits files, written one key a line,
# that names the row
proc open_own_limit {paths row {key max}} {
    set found {}
    foreach path $paths {
        if {![file readable $path]} {
            error "no limits file $path"
        }
        set inside 0
        foreach line [split [text_read $path] "\n"] {
            set line [string trim $line]
            if {[string match {\[*} $line]} {
                set inside 0
            }
            if {[regexp {^name\s*=\s*"([^"]*)"} $line - name]} {
                set inside [expr {$name eq $row}]
                if {$inside && $found eq ""} {
                    set found [list $path ""]
                }
            }
            if {$inside && [lindex $found 0] eq $path && [regexp "^$key\\s*=\\s*(\\S+)" $line - value]} {
                set found [list $path $value]
            }
        }
    }
    lassign $found path limit
    if {$limit eq "" || ![string is double -strict $limit]} {
        error "[join $paths {, }] give row $row no numeric $key"
    }
    return $limit
}

# The deck with each thermal nodeset v(INSTANCE.NAME_t) given back its node, v(INSTANCE.NAME.t), for the cell's
# instances in the bench (XDUT, or XA and XJ in the feed bench). A deck that holds none is an error, because then
# there is nothing this check stands in for. A nodeset on a device that the cell's netlist (cells) does not hold at
# all is left out with a note: a layout drawn with fewer output units than the schematic has no XQ6 or XQ7.
proc open_own_restore {text {cells ""}} {
    set count 0
    set out {}
    foreach line [split $text "\n"] {
        if {[regexp -nocase {^\.nodeset\s} $line]} {
            incr count [regsub -all -nocase {v\((x[0-9a-z]*\.xq[0-9a-z]*)_t\)} $line {v(\1.t)} line]
            if {$cells ne ""} {
                foreach {term device} [regexp -all -inline -nocase {v\(x[0-9a-z]*\.(xq[0-9a-z]*)\.t\)\s*=\s*\S+} $line] {
                    if {![regexp -nocase -line "^\\s*$device\\s" $cells]} {
                        puts "open_own: the cell's netlist holds no $device, so its nodeset $term is left out"
                        set line [string map [list $term ""] $line]
                    }
                }
            }
        }
        lappend out $line
    }
    if {$count == 0} {
        error "the deck holds no renamed thermal nodeset v(x....xq..._t)"
    }
    return [join $out "\n"]
}

# The value of figure in one finished run's output; ngspice's errors and an unfound nodeset are errors
proc open_own_value {text {figure iout_ua}} {
    if {[regexp -nocase -line {^.*(nodeset on non-existent node.*)$} $text - line]} {
        error "ngspice still finds no node: $line"
    }
    if {[regexp -nocase -line {^\s*(error.*)$} $text - line]} {
        error "ngspice: $line"
    }
    return [figure_read $text $figure]
}

# The greatest of {condition value} pairs, the first of equal ones
proc open_own_greatest {pairs} {
    if {[llength $pairs] == 0} {
        error "no value to compare"
    }
    set best [lindex $pairs 0]
    foreach pair [lrange $pairs 1 end] {
        if {[lindex $pair 1] > [lindex $best 1]} {
            set best $pair
        }
    }
    return $best
}

# The least of {condition value} pairs, the first of equal ones
proc open_own_least {pairs} {
    set negated [open_own_greatest [lmap pair $pairs {list [lindex $pair 0] [expr {-[lindex $pair 1]}]}]]
    return [list [lindex $negated 0] [expr {-[lindex $negated 1]}]]
}

# The open bench: iout_ua at most iref_open's max
proc open_own_main {spec limits out jobs {bench open}} {
    set limit [open_own_limit $limits iref_open]
    set logs [open_own_rerun $spec $bench $out $jobs]
    set pairs [open_own_figures $logs iout_ua]
    lassign [open_own_greatest $pairs] where greatest
    set verdict [expr {$greatest <= $limit ? "met" : "missed"}]
    puts "open_own: iref_open $verdict, [llength $pairs] conditions, greatest iout_ua = $greatest at $where (at most $limit)"
    return [expr {$greatest <= $limit}]
}

# The feed bench: zfeed_ohm at least zfeed's min and rin_b_min_ohm at least zin_b_positive's
proc feed_own_main {spec limits out jobs {bench feed}} {
    set met 1
    set logs [open_own_rerun $spec $bench $out $jobs]
    foreach {row figure} {zfeed zfeed_ohm zin_b_positive rin_b_min_ohm} {
        set limit [open_own_limit $limits $row min]
        set pairs [open_own_figures $logs $figure]
        lassign [open_own_least $pairs] where least
        set verdict [expr {$least >= $limit ? "met" : "missed"}]
        puts "open_own: $row $verdict, [llength $pairs] conditions, least $figure = $least at $where (at least $limit)"
        set met [expr {$met && $least >= $limit}]
    }
    return $met
}

# The dc bench: iout_ma within the row iout's min and max
proc dc_own_main {spec limits out jobs {bench dc}} {
    set least_limit [open_own_limit $limits iout min]
    set greatest_limit [open_own_limit $limits iout max]
    set logs [open_own_rerun $spec $bench $out $jobs]
    set pairs [open_own_figures $logs iout_ma]
    lassign [open_own_least $pairs] least_where least
    lassign [open_own_greatest $pairs] greatest_where greatest
    set met [expr {$least >= $least_limit && $greatest <= $greatest_limit}]
    set verdict [expr {$met ? "met" : "missed"}]
    puts [format "open_own: iout %s, %d conditions, least iout_ma = %.6g at %s, greatest iout_ma = %.6g at %s (%s to %s)" \
        $verdict [llength $pairs] $least $least_where $greatest $greatest_where $least_limit $greatest_limit]
    return $met
}

# {condition value} of figure in every run, printed as they are read. A run without it is an error.
proc open_own_figures {logs figure} {
    set pairs {}
    set problems {}
    dict for {name log} $logs {
        if {[catch {open_own_value $log $figure} value]} {
            lappend problems "$name: $value"
            continue
        }
        puts "open_own $name $figure = $value"
        lappend pairs [list $name $value]
    }
    if {[llength $problems]} {
        error "[llength $problems] of [dict size $logs] runs gave no value: [join $problems {; }]"
    }
    return $pairs
}

# Reruns every run folder of bench under spec in a copy under out, with the nodesets given back. Returns each
# run's output by condition; a run that ngspice ended with an error status gives an error line in its place.
proc open_own_rerun {spec bench out jobs} {
    set dirs [lsort [glob -nocomplain -type d [file join $spec $bench *]]]
    if {[llength $dirs] == 0} {
        error "no run folder under [file join $spec $bench]"
    }
    set init [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
    file delete -force $out
    set pending {}
    foreach dir $dirs {
        set name [file tail $dir]
        set copy [file join $out $name]
        file mkdir $copy
        foreach part {run.sp cells.spice} {
            if {![file readable [file join $dir $part]]} {
                error "$dir holds no $part"
            }
        }
        file copy [file join $dir cells.spice] $copy
        file copy $init $copy
        set handle [open [file join $copy run.sp] w]
        puts -nonewline $handle [open_own_restore [text_read [file join $dir run.sp]] [text_read [file join $dir cells.spice]]]
        close $handle
        lappend pending $name
    }
    # Up to jobs ngspice runs at once, one thread each; each writes its status to rc when it ends
    set running {}
    while {[llength $pending] || [llength $running]} {
        while {[llength $pending] && [llength $running] < $jobs} {
            set name [lindex $pending 0]
            set pending [lrange $pending 1 end]
            exec sh -c "cd '[file join $out $name]' && PDK=ihp-sg13g2 ngspice -b run.sp > run.log 2>&1; echo \$? > rc" &
            lappend running $name
        }
        after 200
        set still {}
        foreach name $running {
            if {![file exists [file join $out $name rc]]} {
                lappend still $name
            }
        }
        set running $still
    }
    set logs [dict create]
    foreach dir $dirs {
        set name [file tail $dir]
        set copy [file join $out $name]
        set log [text_read [file join $copy run.log]]
        set status [string trim [text_read [file join $copy rc]]]
        if {$status ne "0"} {
            append log "\nerror: ngspice exited $status\n"
        }
        dict set logs $name $log
    }
    return $logs
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set main open_own_main
    set bench ""
    while {[string match --* [lindex $argv 0]]} {
        switch -- [lindex $argv 0] {
            --feed {set main feed_own_main}
            --dc {set main dc_own_main}
            --bench {
                set bench [lindex $argv 1]
                if {$bench eq ""} {
                    puts stderr "open_own: --bench needs a name"
                    exit 2
                }
                set argv [lrange $argv 1 end]
            }
            default {
                puts stderr "open_own: unknown option [lindex $argv 0]"
                exit 2
            }
        }
        set argv [lrange $argv 1 end]
    }
    if {[llength $argv] < 3 || [llength $argv] > 4} {
        puts stderr "usage: tclsh bench/open_own.tcl \[--feed | --dc\] \[--bench NAME\] SPEC_DIR LIMITS OUT_DIR \[JOBS\]"
        exit 2
    }
    lassign $argv spec limits out jobs
    if {$jobs eq ""} {
        set jobs 8
    }
    set call [list $main $spec [split $limits ,] $out $jobs]
    if {$bench ne ""} {
        lappend call $bench
    }
    if {[catch $call met]} {
        puts stderr "open_own: $met"
        exit 1
    }
    exit [expr {$met ? 0 : 1}]
}

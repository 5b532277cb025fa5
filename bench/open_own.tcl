# The stretch row iref_open on signoff's own decks, with the npn13G2 thermal nodesets that signoff renames.
# signoff rewrites the open bench's v(xdut.xq0.t) into v(xdut.xq0_t), a flat net name that the extracted netlist
# does not hold, so ngspice ignores the nodeset and the operating point fails at some conditions
# (signoff/pending, own:spec:iref_open_nodeset). This reruns every run folder of the open bench that a sign-off
# run left, in a copy with the names given back, and holds iout_ua to the row's limit in the specification.
#
#   tclsh bench/open_own.tcl SPEC_DIR LIMITS OUT_DIR [JOBS]
#
# SPEC_DIR is the sign-off run's spec folder (build/signoff/ankerbias/spec), LIMITS the specification table
# (signoff/ankerbias.limits.toml). Each condition prints "open_own COND iout_ua = V", and the last line gives the
# greatest value with its condition. No folder, a deck with no renamed nodeset, a nodeset that ngspice still
# finds no node for, an ngspice error, a missing or garbled figure and a value above the limit all exit 1.
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench figure.tcl]

# The max of the [[spec]] table named row, from a limits file written one key a line
proc open_own_limit {path row} {
    if {![file readable $path]} {
        error "no limits file $path"
    }
    set inside 0
    set limit ""
    foreach line [split [text_read $path] "\n"] {
        set line [string trim $line]
        if {[string match {\[*} $line]} {
            set inside 0
        }
        if {[regexp {^name\s*=\s*"([^"]*)"} $line - name]} {
            set inside [expr {$name eq $row}]
        }
        if {$inside && [regexp {^max\s*=\s*(\S+)} $line - value]} {
            set limit $value
        }
    }
    if {$limit eq "" || ![string is double -strict $limit]} {
        error "$path gives row $row no numeric max"
    }
    return $limit
}

# The deck with each thermal nodeset v(xdut.NAME_t) given back its node, v(xdut.NAME.t). A deck that holds none
# is an error, because then there is nothing this check stands in for.
proc open_own_restore {text} {
    set count 0
    set out {}
    foreach line [split $text "\n"] {
        if {[regexp -nocase {^\.nodeset\s} $line]} {
            incr count [regsub -all -nocase {v\((xdut\.xq[0-9a-z]*)_t\)} $line {v(\1.t)} line]
        }
        lappend out $line
    }
    if {$count == 0} {
        error "the deck holds no renamed thermal nodeset v(xdut.xq..._t)"
    }
    return [join $out "\n"]
}

# The value of iout_ua in one finished run's output; ngspice's errors and an unfound nodeset are errors
proc open_own_value {text} {
    if {[regexp -nocase -line {^.*(nodeset on non-existent node.*)$} $text - line]} {
        error "ngspice still finds no node: $line"
    }
    if {[regexp -nocase -line {^\s*(error.*)$} $text - line]} {
        error "ngspice: $line"
    }
    return [figure_read $text iout_ua]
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

proc open_own_main {spec limits out jobs} {
    set limit [open_own_limit $limits iref_open]
    set dirs [lsort [glob -nocomplain -type d [file join $spec open *]]]
    if {[llength $dirs] == 0} {
        error "no run folder under [file join $spec open]"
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
        puts -nonewline $handle [open_own_restore [text_read [file join $dir run.sp]]]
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
    set pairs {}
    set problems {}
    foreach dir $dirs {
        set name [file tail $dir]
        set copy [file join $out $name]
        if {[catch {
            set status [string trim [text_read [file join $copy rc]]]
            set value [open_own_value [text_read [file join $copy run.log]]]
            if {$status ne "0"} {
                error "ngspice exited $status"
            }
            set value
        } value]} {
            lappend problems "$name: $value"
            continue
        }
        puts "open_own $name iout_ua = $value"
        lappend pairs [list $name $value]
    }
    if {[llength $problems]} {
        error "[llength $problems] of [llength $dirs] runs gave no value: [join $problems {; }]"
    }
    lassign [open_own_greatest $pairs] where greatest
    set verdict [expr {$greatest <= $limit ? "met" : "missed"}]
    puts "open_own: iref_open $verdict, [llength $pairs] conditions, greatest iout_ua = $greatest at $where (at most $limit)"
    return [expr {$greatest <= $limit}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 3 || [llength $argv] > 4} {
        puts stderr "usage: tclsh bench/open_own.tcl SPEC_DIR LIMITS OUT_DIR \[JOBS\]"
        exit 2
    }
    lassign $argv spec limits out jobs
    if {$jobs eq ""} {
        set jobs 8
    }
    if {[catch {open_own_main $spec $limits $out $jobs} met]} {
        puts stderr "open_own: $met"
        exit 1
    }
    exit [expr {$met ? 0 : 1}]
}

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench loop_gain.tcl]

# Only the figures go to standard output. ngspice writes to loop.out in the run's folder, and any failure exits 1.
if {[catch {
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
        if {![info exists env($name)] || $env($name) eq ""} {
            error "$name is not set"
        }
    }
    set dir $env(SIGNOFF_DIR)
    lassign [loop_break [text_read $env(SIGNOFF_NETLIST)]] netlist gate count
    set handle [open [file join $dir loop_cells.spice] w]
    puts $handle $netlist
    close $handle
    set deck [string map [list @HEADER@ $env(SIGNOFF_HEADER) @NETLIST@ [file join $dir loop_cells.spice]] \
        [text_read [file join $root bench loop.sp]]]
    # The deck's nets cr and loopf meet the two new ports, whatever the gate net is called inside the cell.
    set handle [open [file join $dir loop.sp] w]
    puts $handle $deck
    close $handle
    file delete -force [file join $dir voltage.dat] [file join $dir current.dat]
    # wrdata writes into the working folder
    cd $dir
    set status [catch {exec ngspice -b loop.sp < /dev/null > [file join $dir loop.out] 2>@1} message]
    set log [text_read [file join $dir loop.out]]
    if {$status || [regexp -nocase -line {^\s*error} $log]} {
        error "ngspice failed in $dir: [string range $message 0 300]"
    }
    set voltage [wrdata_read [file join $dir voltage.dat] 2]
    set current [wrdata_read [file join $dir current.dat] 1]
    if {[llength $voltage] != [llength $current]} {
        error "the voltage run has [llength $voltage] frequencies and the current run [llength $current]"
    }
    set rows {}
    foreach v $voltage c $current {
        if {[lindex $v 0] != [lindex $c 0]} {
            error "the two runs' frequencies differ at [lindex $v 0] Hz"
        }
        lappend rows [list [lindex $v 0] [loop_gain [lindex $v 1] [lindex $v 2] [lindex $c 1]]]
    }
    lassign [phase_margin $rows] pm fc crossings
    lassign [lindex $rows 0] f0 t0
    set handle [open [file join $dir loop_gain.dat] w]
    foreach row $rows {
        lassign $row f t
        puts $handle "$f [lindex $t 0] [lindex $t 1]"
    }
    close $handle
    set result [list \
        "pm_deg = [format %.4g $pm]" \
        "fc_mhz = [format %.4g [expr {$fc / 1e6}]]" \
        "gain_low_db = [format %.4g [expr {20 * log10([c_abs $t0])}]]" \
        "crossings = $crossings" \
        "mh_devices = $count"]
} message]} {
    puts stderr "loop: $message"
    exit 1
}
puts [join $result "\n"]

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require ankerbias

load mirror_min -force

# Both mirrors at the generator's least unit, 0.30 um wide and as short as the kit allows. A row 0.30 um wide
# has room for one drain bus, so each device has a row of its own.
set nmos [ankerbias::mos_mirror {
    kind nmos w 0.3 l 0.45 strap 0.5
    rows {{D A A D} {D B B D}}
    ratio {A 1 B 1}
    nets {S GND GA NG DA NG GB NG DB NOUT}
}]
lassign [dict get $nmos ring] - - nmos_right
set pmos [ankerbias::mos_mirror [list \
    kind pmos w 0.3 l 0.4 strap 0.5 \
    rows {{D A A D} {D B B D}} \
    ratio {A 1 B 1} \
    nets {S VDD GA PG DA PG GB PG DB POUT} \
    straps {POUT PG VDD} \
    origin [list [expr {$nmos_right + 2.0}] 0]]]

# PORTS
foreach {name block} {NG nmos NOUT nmos GND nmos PG pmos POUT pmos VDD pmos} {
    ankerbias::pin $name metal3 {*}[dict get [set $block] nets $name]
}

ankerbias::write_cell mirror_min

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require ankerbias

load ref_mirror -force

source [file join [file dirname [file normalize [info script]]] mos_chain.tcl]
lassign [mos_chain IREF OUT {0 0}] nmos pmos

# PORTS
ankerbias::pin IREF metal3 {*}[dict get $nmos nets IREF]
ankerbias::pin GND metal3 {*}[dict get $nmos nets GND]
ankerbias::pin VDD metal3 {*}[dict get $pmos nets VDD]
ankerbias::pin OUT metal3 {*}[dict get $pmos nets OUT]

ankerbias::write_cell ref_mirror

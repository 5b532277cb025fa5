lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require ankerbias

load ref_mirror -force

# NMOS 1:10
# The four rows are symmetric about the middle, so both devices share one centroid
set nmos [ankerbias::mos_mirror {
    kind nmos w 2.0 l 8.0
    rows {{D A A A A A A D} {D A A A D B A D} {D A B D A A A D} {D A A A A A A D}}
    ratio {A 10 B 1}
    nets {S GND GA IREF DA IREF GB IREF DB PG}
    straps {GND IREF PG}
}]

# PMOS 1:100
# Four rows of 28 gates, as long as the NMOS rows. The diode unit sits in the second row, half a finger left of
# the middle.
lassign [dict get $nmos ring] - - - nmos_top
set full "D [string repeat {B } 26]D"
set pmos [ankerbias::mos_mirror [list \
    kind pmos w 2.0 l 2.0 \
    rows [list $full "D [string repeat {B } 11]D A [string repeat {B } 13]D" \
        "D [string repeat {B } 12]D D [string repeat {B } 12]D" $full] \
    ratio {A 1 B 100} \
    nets {S VDD GA PG DA PG GB PG DB OUT} \
    straps {VDD OUT PG} \
    origin [list 0 [expr {$nmos_top + 1.0}]]]]

# PG runs straight up on Metal3 from the NMOS strap to the PMOS strap
lassign [dict get $nmos nets PG] x1 - x2 y1
lassign [dict get $pmos nets PG] px1 y2 px2 -
if {$x1 != $px1 || $x2 != $px2} {
    error "ref_mirror: the PG straps do not line up"
}
ankerbias::rect metal3 $x1 $y1 $x2 $y2

# PORTS
ankerbias::pin IREF metal3 {*}[dict get $nmos nets IREF]
ankerbias::pin GND metal3 {*}[dict get $nmos nets GND]
ankerbias::pin VDD metal3 {*}[dict get $pmos nets VDD]
ankerbias::pin OUT metal3 {*}[dict get $pmos nets OUT]

ankerbias::write_cell ref_mirror

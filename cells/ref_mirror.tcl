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
}]

# PMOS 1:100
# The diode unit sits in the middle row, half a finger off the output's centroid
lassign [dict get $nmos ring] - - nmos_right
set row [string repeat "B " 34]
set pmos [ankerbias::mos_mirror [list \
    kind pmos w 2.0 l 2.0 \
    rows [list "D $row D" "D [string repeat {B } 15]D A [string repeat {B } 17]D" "D $row D"] \
    ratio {A 1 B 100} \
    nets {S VDD GA PG DA PG GB PG DB OUT} \
    origin [list [expr {$nmos_right + 2.0}] 0]]]

# PG CROSSES OVER ON METAL4
set from [dict get $nmos nets PG]
set to [dict get $pmos nets PG]
lassign $from fx1 fy1 fx2 fy2
lassign $to tx1 ty1 tx2 ty2
set y1 [expr {max($fy1, $ty1) + 0.5}]
set y2 [expr {$y1 + 1.0}]
ankerbias::rect metal4 $fx1 $y1 $tx2 $y2
ankerbias::rect via3 $fx1 $y1 $fx2 $y2
ankerbias::rect via3 $tx1 $y1 $tx2 $y2

# PORTS
ankerbias::pin IREF metal3 {*}[dict get $nmos nets IREF]
ankerbias::pin GND metal3 {*}[dict get $nmos nets GND]
ankerbias::pin VDD metal3 {*}[dict get $pmos nets VDD]
ankerbias::pin OUT metal3 {*}[dict get $pmos nets OUT]

ankerbias::write_cell ref_mirror

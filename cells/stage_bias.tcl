lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require ankerbias

# The stage bias cell (netlist/stage_bias.spice), drawn from the generators. The floor plan, from the gain
# stage's edge (below) upwards:
# - the output array with QR at its left end, as npn_mirror_degen draws it;
# - under the array's upper ground sheet, which leaves Metal4 and below free: RR, XRPD and RF in the corner above
#   QR, the lone NMOS devices beside them and the lone PMOS devices on VDD at the right;
# - the MOS chain as ref_mirror draws it, with XMZ in its own well at its right;
# - XCD over the MOS chain's NMOS half and the lone NMOS devices, its plate reaching down to RF's MB end on
#   TopMetal1, and XCC over the free space at the right.
# The lone devices carry their nets on Metal4 tracks across their Metal3 straps, and the tracks meet on Metal3
# trunks in the gap between the lone NMOS and PMOS devices. doc/stage_bias.rst gives the picture.
# Magic's resistance extraction stops on signal 11 at any diode, so make builds a copy without the antenna diode,
# stage_bias_nodiode, whose extraction with R and C becomes the block's netlist once the diode's line is added
# (Makefile, build/extracted/stage_bias_own.spice). The environment variable ANKERBIAS_WITHOUT_DIODE asks for it.
set without_diode [info exists ::env(ANKERBIAS_WITHOUT_DIODE)]
set cell [expr {$without_diode ? "stage_bias_nodiode" : "stage_bias"}]
load $cell -force

proc strap {group name terminal} {
    return [dict get [set ::$group] devices $name $terminal]
}

# OUTPUT ARRAY
set array [ankerbias::npn_array {units 8 reference 0 degeneration 200 bypass {7.0 14.0}}]
lassign [dict get $array ring] ring_left - - ring_top

# LONE NMOS DEVICES
# Their sizes are cells/lone_devices.tcl's, which mos_singles draws too
source [file join [file dirname [file normalize [info script]]] lone_devices.tcl]
set nmos [ankerbias::mos_devices [list \
    kind nmos \
    devices [lone_devices {
        MC {D CR G VG S QC} MH {D VDD G CR S MB} SW {D IREF G PDB S NG} MD {D VG G VG S Z} DC {D CR G PD S GND}
        NS {D VS G NG S GND} LK {D CR G VDD S GND} DG {D VG G PD S GND} IN {D PDB G PD S GND}
        DN {D NG G PD S GND} DM {D MB G PD S GND}
    }] \
    lines {{MC MH SW MD DC} {NS LK} {DG IN DN DM}} \
    origin {6.0 11.8}]]
lassign [dict get $nmos ring] nmos_left nmos_bottom nmos_right nmos_top

# LONE PMOS DEVICES ON VDD
set pmos [ankerbias::mos_devices [list \
    kind pmos \
    devices [lone_devices {
        PS {D VS G VS S VDD} PS2 {D VG G VS S VDD} IP {D PDB G PD S VDD} UP {D PG G PDB S VDD} US {D VS G PDB S VDD}
    }] \
    lines {{IP UP US} {PS PS2}} \
    origin [list [expr {$nmos_right + 5.5}] $nmos_bottom]]]
lassign [dict get $pmos ring] pmos_left - pmos_right pmos_top

# MOS CHAIN
# ref_mirror's chain (cells/mos_chain.tcl), with NG for its IREF and CR for its OUT
source [file join [file dirname [file normalize [info script]]] mos_chain.tcl]
set chain_y [expr {$nmos_top + 4.87}]
lassign [mos_chain NG CR [list $ring_left $chain_y]] nmir pmir
lassign [dict get $nmir ring] - - nmir_right nmir_top
lassign [dict get $pmir ring] - - - pmir_top

# XMZ IN ITS OWN WELL
set well [ankerbias::mos_devices [list \
    kind pmos bulk Z \
    devices [lone_devices {MZ {D GND G GND S Z}}] \
    origin [list [expr {$nmir_right + 2.9}] $chain_y]]]
lassign [dict get $well ring] - - - well_top

# RESISTORS IN THE CORNER ABOVE QR
# RR in two rows of four 300 ohm segments, XRPD as four rhigh segments of 9 um, RF with its MB end at the top.
set rr_a [ankerbias::rppd_resistor {segments 4 connection series w 2.0 r 300 origin {-10.5 13.0}}]
set rr_b [ankerbias::rppd_resistor {segments 4 connection series w 2.0 r 300 origin {-10.5 18.5}}]
set rpd [ankerbias::rppd_resistor {material rhigh segments 4 connection series w 0.5 l 9.0 origin {-10.5 23.6}}]
set rf [ankerbias::rppd_resistor {segments 1 w 2.0 r 300 origin {-2.5 30.0}}]

# CAPACITORS
set cd [ankerbias::cmim_array [list rows 2 columns 4 w 13.0 l 13.0 tab none \
    origin [list [expr {$ring_left + 0.7}] [expr {$chain_y + 1.2}]]]]
set cc [ankerbias::cmim_array [list rows 1 columns 1 w 20.0 l 20.0 tab below \
    origin [list [expr {$nmir_right + 7.9}] [expr {$well_top + 2.8}]]]]

# ANTENNA DIODE ON PD
# 4.0 x 4.0 um. The kit's model stops ngspice's transient where PD falls to 0 V: at 27 and 125 C for the least
# 0.78 um and for 1.0 um in a deck that holds the diode alone, and at 2.5 um inside this cell at ff_bcs, 125 C,
# where 3.0, 4.0 and 6.0 um run (doc/stage_bias.rst, section Antenna diode).
set diode [ankerbias::kit_variant dantenna 4.0 4.0]
set diode_x [expr {$nmos_right - 6.5}]
set diode_y [expr {$nmos_top + 0.5}]
if {!$without_diode} {
    ankerbias::place [dict get $diode cell] DA $diode_x $diode_y
}
# The PCell's Metal1 covers its contacts exactly; 0.05 um more all round (M1.c1)
lassign [dict get $diode cathode] cx1 cy1 cx2 cy2
set cathode [list [expr {$diode_x + $cx1 - 0.05}] [expr {$diode_y + $cy1 - 0.05}] [expr {$diode_x + $cx2 + 0.05}] [expr {$diode_y + $cy2 + 0.05}]]
ankerbias::rect metal1 {*}$cathode

# ROUTING
# Trunks in the gap between the lone NMOS and PMOS devices, and within the lone NMOS devices. QC and CR carry QR's
# 1.0 mA (1.1 mA at the iout row's limit), so their tracks and CR's trunk are 2.0 um wide. With C at 0 V,
# XMH carries up to 0.6 mA from VDD to MB, so VDD's and MB's tracks are 1.2 um. Every track and trunk stays within
# the kit's 2 mA/um for Metal3 and Metal4 at 105 C, halved for 125 C.
set gap [expr {$nmos_right + 0.5}]
set trunk_cr [list $gap [expr {$gap + 2.0}]]
set trunk_vs [list [expr {$gap + 2.4}] [expr {$gap + 2.9}]]
set trunk_z [list [expr {$gap + 3.3}] [expr {$gap + 3.8}]]
set trunk_pg [list [expr {$gap + 4.2}] [expr {$gap + 4.7}]]
set wide 2.0
set helper 1.2
lassign [strap nmos DM S] - - dm_s_right
set trunk_ng [list [expr {$dm_s_right + 0.5}] [expr {$dm_s_right + 1.0}]]
lassign [strap nmos DC S] - - dc_s_right
set trunk_pd [list [expr {$dc_s_right + 0.65}] [expr {$dc_s_right + 1.15}]]
set trunk_pdb [list [expr {$dc_s_right + 1.65}] [expr {$dc_s_right + 2.15}]]

proc trunk {x y1 y2} {
    ankerbias::rect metal3 [lindex $x 0] [expr {min($y1, $y2) - 0.2}] [lindex $x 1] [expr {max($y1, $y2) + 0.2}]
    return [list [lindex $x 0] [expr {min($y1, $y2) - 0.2}] [lindex $x 1] [expr {max($y1, $y2) + 0.2}]]
}

# Tracks over the first line of lone NMOS devices: below y 18 every strap is crossed, above only XMC's and XMH's
set y_pg 13.8
set y_pd 14.45
set y_pdb 15.1
set y_ng 15.8
set y_z 17.2
set y_vg 19.2
set y_vs 20.9
set y_cr 20.8
set y_mb 22.7
set y_vdd 24.5
set y_qc 24.6
# Over the second and third lines
set y_vs1 28.2
set y_ng1 29.0
set y_ng2 30.7
set y_pdb2 31.4
set y_pd2 32.1
# In the channel between the lone NMOS devices and the MOS chain
set y_ng3 [expr {$nmos_top + 1.27}]
set y_pg3 [expr {$nmos_top + 2.07}]
set y_br [expr {$nmos_top + 3.67}]

# PD and PDB reach the PMOS inverter's and switches' gates
set pd_trunk [trunk $trunk_pd $y_pd $y_pd2]
ankerbias::track $y_pd "" "" [list [strap nmos DC G] $pd_trunk [strap pmos IP G]]
ankerbias::track $y_pd2 "" "" [list [strap nmos DG G] [strap nmos IN G] [strap nmos DN G] [strap nmos DM G] $pd_trunk]
set pdb_trunk [trunk $trunk_pdb $y_pdb $y_pdb2]
ankerbias::track $y_pdb "" "" [list [strap nmos SW G] $pdb_trunk [strap pmos IP D] [strap pmos UP G] [strap pmos US G]]
ankerbias::track $y_pdb2 "" "" [list [strap nmos IN D] $pdb_trunk]

# NG from the IREF switch and the pull-down to the mirror and XNS
set ng_trunk [trunk $trunk_ng $y_ng $y_ng3]
ankerbias::track $y_ng "" "" [list $ng_trunk [strap nmos SW S]]
ankerbias::track $y_ng1 "" "" [list [strap nmos NS G] $ng_trunk]
ankerbias::track $y_ng2 "" "" [list [strap nmos DN D] $ng_trunk]
ankerbias::track $y_ng3 "" "" [list [dict get $nmir nets NG] $ng_trunk]

# PG from XUP to the mirror
set pg_trunk [trunk $trunk_pg $y_pg $y_pg3]
ankerbias::track $y_pg "" "" [list $pg_trunk [strap pmos UP D]]
ankerbias::track $y_pg3 "" "" [list [dict get $nmir nets PG] $pg_trunk]

# VS: XNS, the cascode bias mirror and XUS
set vs_trunk [trunk $trunk_vs $y_vs $y_vs1]
ankerbias::track $y_vs1 "" "" [list [strap nmos NS D] $vs_trunk]
ankerbias::track $y_vs "" "" [list $vs_trunk [strap pmos PS G] [strap pmos PS2 G] [strap pmos US D]]

# VG: XPS2, XMD, XMC's gate and the pull-down XDG
ankerbias::track $y_vg "" "" [list [strap nmos DG D] [strap nmos MC G] [strap nmos MD G] [strap pmos PS2 D]]

# Z: XMD's source to XMZ
lassign [strap well MZ S] - z_bottom - z_top
set y_z2 [expr {$z_bottom + 0.6}]
set y_mz_gnd [expr {$z_bottom + 1.4}]
set z_trunk [trunk $trunk_z $y_z $y_z2]
ankerbias::track $y_z "" "" [list [strap nmos MD S] $z_trunk]
ankerbias::track $y_z2 "" "" [list $z_trunk [strap well MZ S]]

# XMZ's drain and gate to the MOS chain's ring
set nmir_side [expr {$nmir_right - 1.0}]
ankerbias::track $y_mz_gnd [expr {$nmir_side + 0.1}] "" [list [strap well MZ D]]
ankerbias::via_stack 1 4 [expr {$nmir_side + 0.1}] [expr {$y_mz_gnd - 0.2}] [expr {$nmir_side + 0.5}] [expr {$y_mz_gnd + 0.2}]

# CR: the PMOS output, XMC, XMH's gate, XLK, XDC and XCC
lassign [dict get $pmir nets CR] - cr_bottom
set y_cr2 [expr {$cr_bottom + 1.3}]
set cr_trunk [trunk $trunk_cr $y_cr $y_cr2]
ankerbias::track $y_cr "" "" [list [strap nmos MC D] [strap nmos MH G] [strap nmos LK D] [strap nmos DC D] $cr_trunk] $wide
lassign [dict get $cc top] - - cc_top_right
lassign [dict get $cc plate] - - cc_plate_right
set island [list [expr {$cc_plate_right + 0.6}] [expr {$y_cr2 - 1.0}] [expr {$cc_plate_right + 2.6}] [expr {$y_cr2 + 1.0}]]
ankerbias::track $y_cr2 "" [lindex $island 2] [list [dict get $pmir nets CR] $cr_trunk] $wide
ankerbias::rect via4 [expr {[lindex $island 0] + 0.3}] [expr {$y_cr2 - 0.2}] [expr {[lindex $island 2] - 0.3}] [expr {$y_cr2 + 0.2}]
ankerbias::rect metal5 {*}$island
ankerbias::rect via5 [expr {[lindex $island 0] + 0.32}] [expr {[lindex $island 1] + 0.32}] [expr {[lindex $island 2] - 0.32}] [expr {[lindex $island 3] - 0.32}]
ankerbias::rect metal6 [expr {$cc_top_right - 1.0}] [lindex $island 1] [lindex $island 2] [lindex $island 3]

# VDD: the MOS chain's ring, where VDD enters, to the chain's VDD strap, XMH's drain, XLK's gate and the lone PMOS
# ring. A Metal4 bar stitched down onto the ring's upper side takes the current off it, so that XPB's and XMH's
# currents do not run along the ring's 1 um of Metal1. The chain's VDD strap runs up into the stitches, which feed
# XPB from the bar, and a Metal5 trunk brings XMH's current down to a Metal4 riser beside the lone PMOS ring and
# the track to XMH.
lassign [dict get $pmir ring] chain_x1 - chain_x2 chain_top
set vdd_x1 [expr {$pmos_left + 0.2}]
set vdd_x2 [expr {$pmos_left + 1.2}]
set y_bar [expr {$chain_top - 0.75}]
set vdd_bar [list $chain_x1 [expr {$chain_top - 1.5}] $vdd_x2 $chain_top]
ankerbias::rect metal4 {*}$vdd_bar
ankerbias::via_stack 1 4 [expr {$chain_x1 + 0.5}] [expr {$chain_top - 0.9}] [expr {$chain_x2 - 0.5}] [expr {$chain_top - 0.1}]
lassign [dict get $pmir nets VDD] strap_x1 - strap_x2 strap_top
ankerbias::rect metal3 $strap_x1 $strap_top $strap_x2 [expr {$chain_top - 0.1}]
ankerbias::rect metal5 $vdd_x1 [expr {$pmos_top - 0.9}] $vdd_x2 $chain_top
ankerbias::rect via4 [expr {$vdd_x1 + 0.1}] [expr {$chain_top - 1.4}] [expr {$vdd_x2 - 0.1}] [expr {$chain_top - 0.1}]
ankerbias::via_stack 1 5 [expr {$vdd_x1 + 0.1}] [expr {$pmos_top - 0.9}] [expr {$vdd_x2 - 0.1}] [expr {$pmos_top - 0.1}]
set vdd_riser [list $vdd_x1 [expr {$y_vdd - $helper / 2.0}] $vdd_x2 [expr {$pmos_top + 0.7}]]
ankerbias::rect metal4 {*}$vdd_riser
ankerbias::rect via4 [expr {$vdd_x1 + 0.1}] [expr {$pmos_top - 0.9}] [expr {$vdd_x2 - 0.1}] [expr {$pmos_top + 0.6}]
ankerbias::track $y_vdd "" $vdd_x2 [list [strap nmos MH D] [strap nmos LK G]] $helper

# MB: XMH's source and XDM's drain, RR, XRPD, RF and XCD's plate. XMH's current runs on Metal2 from the track
# up to RF's head, 1.2 um wide.
lassign [strap nmos DM D] dm_x1 dm_y1 dm_x2
ankerbias::rect metal3 $dm_x1 [expr {$y_mb - $helper / 2.0}] $dm_x2 $dm_y1
lassign [dict get $rr_b end1] mb_x1 mb_y1
set mb_x2 [expr {$mb_x1 + 0.8}]
set column_x2 [expr {$mb_x1 + $helper}]
lassign [dict get $rf end2] rf_x1 rf_y1 rf_x2 rf_y2
set feed_y1 [expr {($rf_y1 + $rf_y2 - $helper) / 2.0}]
set feed_y2 [expr {$feed_y1 + $helper}]
ankerbias::track $y_mb $mb_x1 "" [list [strap nmos MH S]] $helper
ankerbias::rect metal2 $mb_x1 [expr {$mb_y1 + 0.1}] $column_x2 $feed_y2
ankerbias::rect metal2 $mb_x1 $feed_y1 $rf_x2 $feed_y2
foreach end [list [dict get $rr_b end1] [dict get $rpd end1]] {
    lassign $end x1 y1 - y2
    ankerbias::rect via1 [expr {$mb_x1 + 0.1}] [expr {$y1 + 0.2}] [expr {$mb_x2 - 0.1}] [expr {$y2 - 0.2}]
}
ankerbias::via_stack 2 4 $mb_x1 [expr {$y_mb - $helper / 2.0}] $column_x2 [expr {$y_mb + $helper / 2.0}]
# RF's MB end rises to TopMetal1, which runs up to XCD's plate. The stack is 3 um square above the head, for four
# TopVia1 cuts (doc/stage_bias.rst, section MB at 80 GHz).
set mb_island [list [expr {$rf_x1 - 0.5}] $rf_y1 [expr {$rf_x2 + 0.5}] [expr {$rf_y1 + 3.0}]]
lassign $mb_island sx1 sy1 sx2 sy2
ankerbias::rect metal1 {*}$mb_island
ankerbias::via_stack 1 5 {*}$mb_island
ankerbias::rect via5 [expr {$sx1 + 0.32}] [expr {$sy1 + 0.32}] [expr {$sx2 - 0.32}] [expr {$sy2 - 0.32}]
lassign [dict get $cd top] - cd_bottom
ankerbias::rect metal6 $sx1 $sy1 $sx2 [expr {$cd_bottom + 1.0}]

# XCD's Metal5 plate joins the array's upper ground sheet over the lone NMOS devices
lassign [dict get $cd plate] - cd_plate_bottom cd_plate_right
ankerbias::rect metal5 [expr {$nmos_left - 1.5}] [expr {$ring_top + 14.0}] $cd_plate_right $cd_plate_bottom

# QC: XMC's source down to QR's collector, on Metal3 through the corner. Metal2 and Metal3 double QR's Metal1
# collector strap from 1.05 um above the emitter line (0.28 um clear of the emitter's Metal2, as on the outputs) to
# its pad, with Via1 and Via2 all along.
lassign [dict get $array CR] qc_x1 - qc_x2 qc_y2
set qc_y1 [expr {$qc_y2 - 8.35}]
set qc_vertical [list $qc_x1 $qc_y1 $qc_x2 [expr {$y_qc + $wide / 2.0}]]
ankerbias::via_stack 1 3 $qc_x1 $qc_y1 $qc_x2 $qc_y2
ankerbias::rect metal3 {*}$qc_vertical
ankerbias::track $y_qc "" "" [list $qc_vertical [strap nmos MC S]] $wide

# BR: QR's base, RR's far end and XCC's lower plate
lassign [dict get $rr_a end1] br_x1 br_y1 br_x2 br_y2
lassign [dict get $array BR] base_x1 base_y1 base_x2 base_y2
set br_x [expr {$ring_left + 0.2}]
ankerbias::via_stack 1 3 [expr {$br_x1 + 0.1}] [expr {$br_y1 + 0.1}] [expr {$br_x1 + 0.9}] [expr {$br_y2 - 0.1}]
ankerbias::rect metal2 [expr {$br_x1 + 0.1}] $base_y1 [expr {$br_x1 + 0.9}] [expr {$br_y2 - 0.1}]
ankerbias::rect metal2 [expr {$br_x1 + 0.1}] $base_y1 $base_x2 $base_y2
ankerbias::rect metal3 $br_x [expr {$br_y1 + 0.1}] [expr {$br_x1 + 0.9}] [expr {$br_y2 - 0.1}]
ankerbias::rect metal3 $br_x [expr {$br_y1 + 0.1}] [expr {$br_x + 0.5}] [expr {$y_br + 0.2}]
lassign [dict get $cc bottom] tab_x1 tab_y1 - tab_y2
set cc_x [expr {$tab_x1 + 0.6}]
ankerbias::track $y_br $br_x [expr {$cc_x + 0.8}] {}
ankerbias::rect via3 $br_x [expr {$y_br - 0.2}] [expr {$br_x + 0.5}] [expr {$y_br + 0.2}]
ankerbias::rect via3 $cc_x [expr {$y_br - 0.2}] [expr {$cc_x + 0.8}] [expr {$y_br + 0.2}]
ankerbias::rect metal3 $cc_x [expr {$y_br - 0.2}] [expr {$cc_x + 0.8}] [expr {$tab_y2 - 0.4}]
ankerbias::via_stack 3 5 $cc_x [expr {$tab_y1 + 0.4}] [expr {$cc_x + 0.8}] [expr {$tab_y2 - 0.4}]

# RR's two rows meet at their right ends
lassign [dict get $rr_a end2] - ay1 ax2 ay2
lassign [dict get $rr_b end2] - by1 - by2
# The link keeps 0.4 um from the upper joins, which end where the lower heads do
ankerbias::rect metal1 [expr {$ax2 - 0.5}] $ay1 [expr {$ax2 + 1.2}] $ay2
ankerbias::rect metal1 [expr {$ax2 - 0.5}] $by1 [expr {$ax2 + 1.2}] $by2
ankerbias::rect metal1 [expr {$ax2 + 0.4}] $ay1 [expr {$ax2 + 1.2}] $by2

# XRPD's far end to the array's ring
lassign [dict get $rpd end2] gx1 gy1 gx2 gy2
ankerbias::rect metal2 $gx1 [expr {$ring_top - 0.9}] $gx2 $gy2
ankerbias::rect via1 [expr {$gx1 + 0.05}] [expr {$gy1 + 0.1}] [expr {$gx2 - 0.05}] [expr {$gy2 - 0.1}]
ankerbias::rect via1 [expr {$gx1 + 0.05}] [expr {$ring_top - 0.9}] [expr {$gx2 - 0.05}] [expr {$ring_top - 0.1}]

# The antenna diode joins PD's trunk, which runs on up on Metal3 past the ring
ankerbias::via_stack 1 3 {*}$cathode
lassign $pd_trunk tx1 - tx2
lassign $cathode - cy1 - cy2
ankerbias::rect metal3 $tx1 $cy1 [lindex $cathode 2] [expr {$cy1 + 1.0}]
ankerbias::rect metal3 $tx1 [lindex $pd_trunk 3] $tx2 [expr {$cy1 + 1.0}]

# GROUND
# The lone NMOS ring meets the array's ring below and the chain's ring above at three and two places
foreach x [list [expr {$nmos_left + 1.5}] [expr {($nmos_left + $nmos_right) / 2.0}] [expr {$nmos_right - 3.0}]] {
    ankerbias::rect metal1 $x [expr {$ring_top - 0.9}] [expr {$x + 1.5}] [expr {$nmos_bottom + 0.9}]
}
foreach x [list [expr {$nmos_left + 1.5}] [expr {$nmos_right - 12.0}]] {
    ankerbias::rect metal1 $x [expr {$nmos_top - 0.9}] [expr {$x + 1.5}] [expr {$chain_y + 0.9}]
}

# PARTS
# The footprint of each part, for the area by part in doc/stage_bias.rst
foreach {name box} [list array [list $ring_left -18.4 81.35 25.2] lone_nmos [dict get $nmos ring] lone_pmos [dict get $pmos ring] \
        chain [list [lindex [dict get $nmir ring] 0] [lindex [dict get $nmir ring] 1] [lindex [dict get $pmir ring] 2] $pmir_top] \
        xmz [dict get $well ring] rr_a [dict get $rr_a extent] rr_b [dict get $rr_b extent] xrpd [dict get $rpd extent] \
        rf [dict get $rf extent] xcd [dict get $cd plate] xcc [dict get $cc plate]] {
    lassign $box x1 y1 x2 y2
    puts [format "stage_bias: part %-9s %8.2f %8.2f %8.2f %8.2f  %7.1f um2" $name $x1 $y1 $x2 $y2 [expr {($x2 - $x1) * ($y2 - $y1)}]]
}
puts [format "stage_bias: XCD %.1f fF, XCC %.1f fF nominal" [dict get $cd capacitance_fF] [dict get $cc capacitance_fF]]

# PORTS
lassign [dict get $pmir ring] px1 - px2 py2
ankerbias::pin VDD metal1 $px1 [expr {$py2 - 1.0}] $px2 $py2
ankerbias::pin GND metal5 {*}[dict get $array GND]
ankerbias::pin IREF metal3 {*}[strap nmos SW D]
ankerbias::pin PD metal3 {*}$pd_trunk
ankerbias::pin BIAS metal1 {*}[dict get $rf end1]
ankerbias::pin B metal7 {*}[dict get $array B]
ankerbias::pin C metal7 {*}[dict get $array C]

# INNER NETS
foreach {name layer box} [list QC metal3 $qc_vertical CR metal3 [dict get $pmir nets CR] MB metal3 [strap nmos MH S] \
        BR metal2 [dict get $array BR] NG metal3 [dict get $nmir nets NG] PG metal3 [dict get $nmir nets PG] \
        VG metal3 [strap nmos MC G] VS metal3 [strap nmos NS D] Z metal3 [strap nmos MD S] PDB metal3 [strap nmos SW G] \
        ER metal3 [dict get $array ER] EM metal1 [dict get $array EM]] {
    ankerbias::net_label $name $layer {*}$box
}
set index 0
foreach box [dict get $array emitters] {
    ankerbias::net_label E$index [dict get $array emitter_layer] {*}$box
    incr index
}

# MEASUREMENTS
# The array's stacks, plates, buses and ground sheets, and MB's lead from RF's head up to XCD, for
# lib/rf_parasitics.py (make build/rf/stage_bias.txt), beside the GDS
set lead_x [expr {($sx1 + $sx2) / 2.0}]
set lead_y [expr {($sy1 + $sy2) / 2.0}]
puts [format "stage_bias: MB lead from the middle of RF's stack to XCD's MIM, TopMetal1 %.2f um wide and %.2f um long" \
    [expr {$sx2 - $sx1}] [expr {$cd_bottom - $lead_y}]]
set file [expr {[info exists ::out] ? $::out : "build/gds/$cell.gds"}]
set handle [open [file rootname $file].rf w]
puts $handle [join [dict get $array measurements] "\n"]
puts $handle [format "stack MB.stack MB %.3f %.3f metal1 topmetal1" $lead_x $lead_y]
puts $handle [format "strip MB.lead MB topmetal1 %.3f %.3f %.3f %.3f" $lead_x $lead_y $lead_x $cd_bottom]
# The cuts on QR's 1.0 mA path, for the electromigration table
proc centre_x {box} {
    return [expr {([lindex $box 0] + [lindex $box 2]) / 2.0}]
}
puts $handle [format "stack QC.collector QC %.3f %.3f metal1 metal3" [centre_x $qc_vertical] [expr {$qc_y1 + 2.0}]]
puts $handle [format "stack QC.corner QC %.3f %.3f metal3 metal4" [centre_x $qc_vertical] $y_qc]
puts $handle [format "stack QC.xmc QC %.3f %.3f metal3 metal4" [centre_x [strap nmos MC S]] $y_qc]
puts $handle [format "stack CR.xpb CR %.3f %.3f metal3 metal4" [centre_x [dict get $pmir nets CR]] $y_cr2]
puts $handle [format "stack CR.trunk_top CR %.3f %.3f metal3 metal4" [centre_x $cr_trunk] $y_cr2]
puts $handle [format "stack CR.trunk_foot CR %.3f %.3f metal3 metal4" [centre_x $cr_trunk] $y_cr]
puts $handle [format "stack CR.xmc CR %.3f %.3f metal3 metal4" [centre_x [strap nmos MC D]] $y_cr]

# The cuts on XMH's path with C at 0 V, from the chain's ring to XMH and on to RF's head, and the rest of QR's
proc middle_y {box} {
    return [expr {([lindex $box 1] + [lindex $box 3]) / 2.0}]
}
# x of the drain strip between a row's first two gates
proc first_drain {fingers} {
    return [expr {([lindex [dict get [lindex $fingers 0] x] 1] + [lindex [dict get [lindex $fingers 1] x] 0]) / 2.0}]
}
set vdd_x [expr {($vdd_x1 + $vdd_x2) / 2.0}]
set mh_bus [dict get $nmos devices MH bus]
set mc_bus [dict get $nmos devices MC bus]
puts $handle [format "stack VDD.ring VDD %.3f %.3f metal1 metal4" [expr {($chain_x1 + $chain_x2) / 2.0}] [expr {$chain_top - 0.5}]]
puts $handle [format "stack VDD.trunk_top VDD %.3f %.3f metal4 metal5" $vdd_x $y_bar]
puts $handle [format "stack VDD.trunk_foot VDD %.3f %.3f metal4 metal5" $vdd_x $pmos_top]
puts $handle [format "stack VDD.xmh VDD %.3f %.3f metal3 metal4" [centre_x [strap nmos MH D]] $y_vdd]
puts $handle [format "stack VDD.xmh_bus VDD %.3f %.3f metal2 metal3" [centre_x [strap nmos MH D]] [middle_y $mh_bus]]
puts $handle [format "stack VDD.xmh_strip VDD %.3f %.3f metal1 metal2" [first_drain [dict get $nmos devices MH fingers]] \
    [middle_y $mh_bus]]
puts $handle [format "stack MB.xmh_rail MB %.3f %.3f metal1 metal3" [centre_x [strap nmos MH S]] \
    [middle_y [dict get $nmos devices MH rail]]]
puts $handle [format "stack MB.xmh MB %.3f %.3f metal3 metal4" [centre_x [strap nmos MH S]] $y_mb]
puts $handle [format "stack MB.column MB %.3f %.3f metal2 metal4" [expr {($mb_x1 + $column_x2) / 2.0}] $y_mb]
set row 0
foreach buses [dict get $pmir buses] {
    puts $handle [format "stack CR.xpb_bus$row CR %.3f %.3f metal2 metal3" [centre_x [dict get $pmir nets CR]] \
        [middle_y [dict get $buses CR]]]
    incr row
}
puts $handle [format "stack CR.xpb_strip CR %.3f %.3f metal1 metal2" [first_drain [dict get $pmir fingers]] \
    [middle_y [dict get [lindex [dict get $pmir buses] 0] CR]]]
# The second and third rows share their rail
set row 0
foreach y [lsort -real -unique [lmap rail [dict get $pmir rails] {format %.3f [middle_y $rail]}]] {
    puts $handle [format "stack VDD.xpb_rail$row VDD %.3f %s metal1 metal3" [centre_x [dict get $pmir nets VDD]] $y]
    incr row
}
puts $handle [format "stack CR.xmc_bus CR %.3f %.3f metal2 metal3" [centre_x [strap nmos MC D]] [middle_y $mc_bus]]
puts $handle [format "stack CR.xmc_strip CR %.3f %.3f metal1 metal2" [first_drain [dict get $nmos devices MC fingers]] \
    [middle_y $mc_bus]]
puts $handle [format "stack QC.xmc_rail QC %.3f %.3f metal1 metal3" [centre_x [strap nmos MC S]] \
    [middle_y [dict get $nmos devices MC rail]]]
close $handle

ankerbias::write_cell $cell

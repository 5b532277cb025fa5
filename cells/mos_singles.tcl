lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require ankerbias

# The stage bias cell's lone MOS devices at the block's sizes, split into fingers, and its rhigh pull-down. The
# long-channel switches and the leaker have dummies of the least length, since nothing matches them. MC carries
# QR's 1.0 mA, so its strap is 1.0 um of Metal3 and its source rail 1.2 um of Metal1, which takes four via1 cuts
# under the strap (0.25 mA each against the kit's 0.4 mA).
# Every terminal has a pin of its own, named after the block's instance and terminal, except sources on the
# bulk, which the rails join to the ring. A pair with a gate net a device draws mos_mirror's gate buses, which
# the block does not use.
load mos_singles -force

# NMOS
source [file join [file dirname [file normalize [info script]]] lone_devices.tcl]
set nmos [ankerbias::mos_devices [list \
    kind nmos \
    devices [lone_devices {
        MC {D MC_D G MC_G S MC_S} MH {D MH_D G MH_G S MH_S} SW {D SW_D G SW_G S SW_S} MD {D MD_D G MD_G S MD_S}
        DC {D DC_D G DC_G S GND} DG {D DG_D G DG_G S GND} IN {D IN_D G IN_G S GND} DN {D DN_D G DN_G S GND}
        DM {D DM_D G DM_G S GND} LK {D LK_D G LK_G S GND}
    }] \
    lines {{LK DG IN DN DM} {MC MH SW MD DC}}]]
lassign [dict get $nmos ring] - - nmos_right nmos_top

# PMOS ON VDD
set pmos [ankerbias::mos_devices [list \
    kind pmos \
    devices [lone_devices {
        PS {D PS_D G PS_G S VDD} PS2 {D PS2_D G PS2_G S VDD} IP {D IP_D G IP_G S VDD} UP {D UP_D G UP_G S VDD}
        US {D US_D G US_G S VDD}
    }] \
    lines {{IP UP US} {PS PS2}} \
    origin [list 0 [expr {$nmos_top + 2.0}]]]]
lassign [dict get $pmos ring] - - pmos_right pmos_top

# PMOS IN ITS OWN WELL
set well [ankerbias::mos_devices [list \
    kind pmos bulk MZ_S \
    devices [lone_devices {MZ {D MZ_D G MZ_D S MZ_S}}] \
    origin [list [expr {$pmos_right + 3.0}] [expr {$nmos_top + 2.0}]]]]

# PAIR WITH TWO GATE NETS
set pair [ankerbias::mos_mirror [list \
    kind nmos w 1.0 l 1.0 \
    rows {{D A B B A D} {D B A A B D}} \
    ratio {A 1 B 1} \
    nets {S GND GA PA_G GB PB_G DA PA_D DB PB_D} \
    origin [list [expr {$nmos_right + 2.0}] 0]]]
lassign [dict get $pair ring] pair_left pair_bottom pair_right
ankerbias::rect metal1 [expr {$nmos_right - 0.5}] [expr {$pair_bottom + 0.2}] [expr {$pair_left + 0.5}] [expr {$pair_bottom + 0.8}]

# RHIGH PULL-DOWN
set resistor [ankerbias::rppd_resistor [list material rhigh w 0.5 l 36.0 origin [list [expr {$pair_right + 3.0}] 2.0]]]

# PORTS
# Sources on GND and VDD reach their pins through the rings, and XMZ's gate shares the strap of its drain
foreach {group name terminals} {nmos MC {D G S} nmos MH {D G S} nmos SW {D G S} nmos MD {D G S} nmos DC {D G}
        nmos DG {D G} nmos IN {D G} nmos DN {D G} nmos DM {D G} nmos LK {D G} pmos PS {D G} pmos PS2 {D G}
        pmos IP {D G} pmos UP {D G} pmos US {D G} well MZ {D S}} {
    foreach terminal $terminals {
        ankerbias::pin ${name}_$terminal metal3 {*}[dict get [set $group] devices $name $terminal]
    }
}
foreach net {PA_G PB_G PA_D PB_D} {
    ankerbias::pin $net metal3 {*}[dict get $pair nets $net]
}
ankerbias::pin RPD_A metal1 {*}[dict get $resistor end1]
ankerbias::pin RPD_B metal1 {*}[dict get $resistor end2]
ankerbias::pin GND metal1 {*}[dict get $nmos sides left]
ankerbias::pin VDD metal1 {*}[dict get $pmos sides left]

ankerbias::write_cell mos_singles

# Runs in Magic through lib/batch.tcl. Draws the mirror given in ANKERBIAS_MIRROR, labels every strap with
# its net and writes Magic's extracted netlist to mirror.spice in the working folder.
lappend auto_path [file join $env(ANKERBIAS_ROOT) lib]
package require ankerbias

load mirror -force
set mirror [ankerbias::mos_mirror $env(ANKERBIAS_MIRROR)]
dict for {net box} [dict get $mirror nets] {
    ankerbias::pin $net metal3 {*}$box
}
select top cell
extract path [pwd]
extract all
ext2spice lvs
ext2spice -o [file join [pwd] mirror.spice]

# The 1:10 MOS chain of the stage bias cell, which ref_mirror holds alone and stage_bias draws whole: an NMOS
# mirror of 2/8 um units in four rows and a PMOS mirror of 2/2 um units in four rows above it, joined on Metal3
# by PG. cells/ref_mirror.tcl and cells/stage_bias.tcl source this file.
#
# mos_chain input output origin: input is the NMOS diode's net (IREF in ref_mirror, NG in the block), output the
# PMOS output's (OUT, CR), origin the NMOS ring's lower left corner. Returns {nmos pmos}, the two mirrors' dicts.
proc mos_chain {input output origin} {
    # NMOS 1:10
    # The four rows are symmetric about the middle, so both devices share one centroid
    set nmos [ankerbias::mos_mirror [list \
        kind nmos w 2.0 l 8.0 \
        rows {{D A A A A A A D} {D A A A D B A D} {D A B D A A A D} {D A A A A A A D}} \
        ratio {A 10 B 1} \
        nets [list S GND GA $input DA $input GB $input DB PG] \
        straps [list GND $input PG] strap_widths [list GND 1.5 $input 1.5] \
        origin $origin]]

    # PMOS 1:100
    # Four rows of 28 gates, as long as the NMOS rows. The diode unit sits in the second row, half a finger left of
    # the middle. The VDD and output straps carry the 1.1 mA of the iout row's limit, 0.73 mA/um against the kit's
    # Metal3 limit halved for 125 C. The NMOS straps beside PG take the same widths, so that the PG straps line up.
    lassign [dict get $nmos ring] - - - nmos_top
    set full "D [string repeat {B } 26]D"
    set pmos [ankerbias::mos_mirror [list \
        kind pmos w 2.0 l 2.0 \
        rows [list $full "D [string repeat {B } 11]D A [string repeat {B } 13]D" \
            "D [string repeat {B } 12]D D [string repeat {B } 12]D" $full] \
        ratio {A 1 B 100} \
        nets [list S VDD GA PG DA PG GB PG DB $output] \
        straps [list VDD $output PG] strap_widths [list VDD 1.5 $output 1.5] \
        origin [list [lindex $origin 0] [expr {$nmos_top + 1.0}]]]]

    # PG runs straight up on Metal3 from the NMOS strap to the PMOS strap
    lassign [dict get $nmos nets PG] x1 - x2 y1
    lassign [dict get $pmos nets PG] px1 y2 px2 -
    if {$x1 != $px1 || $x2 != $px2} {
        error "mos_chain: the PG straps do not line up"
    }
    ankerbias::rect metal3 $x1 $y1 $x2 $y2
    return [list $nmos $pmos]
}

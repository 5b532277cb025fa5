# Runs in Magic through lib/batch.tcl. Draws one input of the ring-presence check's tests into the current
# folder as CASE.gds, where CASE comes from ANKERBIAS_CASE. Each case starts from the rings test cell (a ptap
# ring around an npn13G2 unit inside an ntap guard ring, an ntap well tie around an sg13_hv_pmos) and breaks it.
# The top cell keeps the name rings, so the check reads its counts from the same expected list.
set case $env(ANKERBIAS_CASE)
set out [file join [pwd] rings_base.gds]
source [file join $env(ANKERBIAS_ROOT) cells rings.tcl]

proc erase_box {x1 y1 x2 y2 {layers *}} {
    box values [ankerbias::um $x1] [ankerbias::um $y1] [ankerbias::um $x2] [ankerbias::um $y2]
    erase $layers
}

proc erase_ring {ring} {
    dict for {side edges} [dict get $ring sides] {
        erase_box {*}$edges
    }
}

lassign [dict get $ptap sides left] lx1 ly1 lx2 ly2
lassign [dict get $ptap sides bottom] bx1 by1 bx2 by2
switch -- $case {
    clean {}
    open_side {
        # The whole left side of the ptap ring, in every layer
        erase_box $lx1 $ly1 $lx2 $ly2
    }
    open_corner {
        # The lower left corner square of the ptap ring, in every layer
        erase_box $lx1 $by1 $lx2 $by2
    }
    metal_gap {
        # 1 um of Metal1 in the middle of the bottom side: its contacts go with it, its diffusion stays
        erase_box -0.5 $by1 0.5 $by2 metal1
    }
    contact_gap {
        # 2 um of the bottom side's contact row replaced by diffusion and Metal1 without contacts
        erase_box -1.0 $by1 1.0 $by2
        ankerbias::rect psd -1.0 $by1 1.0 $by2
        ankerbias::rect metal1 -1.0 [expr {$by1 + 0.3}] 1.0 [expr {$by2 - 0.3}]
    }
    npn_in_ntap {
        # Without its ptap ring the npn lies in the ntap guard ring alone
        erase_ring $ptap
    }
    pmos_in_ptap {
        # The well tie's diffusion goes, its NWell is drawn whole again, and a ptap ring stands 1 um outside it
        erase_ring $ntap
        lassign [dict get $ntap outer] nx1 ny1 nx2 ny2
        ankerbias::rect nwell [expr {$nx1 - 0.3}] [expr {$ny1 - 0.3}] [expr {$nx2 + 0.3}] [expr {$ny2 + 0.3}]
        ankerbias::guard_ring [list kind ptap box [list [expr {$nx1 - 1.3}] [expr {$ny1 - 1.3}] \
            [expr {$nx2 + 1.3}] [expr {$ny2 + 1.3}]]]
    }
    pmos_other_well {
        # The well tie keeps NWell over its ring only, and the PMOS gets a well of its own 0.4 um inside it
        lassign [dict get $ntap outer] nx1 ny1 nx2 ny2
        erase_box [expr {$nx1 - 0.3}] [expr {$ny1 - 0.3}] [expr {$nx2 + 0.3}] [expr {$ny2 + 0.3}] nwell
        dict for {side edges} [dict get $ntap sides] {
            lassign $edges sx1 sy1 sx2 sy2
            ankerbias::rect nwell [expr {$sx1 - 0.3}] [expr {$sy1 - 0.3}] [expr {$sx2 + 0.3}] [expr {$sy2 + 0.3}]
        }
        ankerbias::rect nwell [expr {$x0 - 0.5}] [expr {$y1 - 0.7}] [expr {$x3 + 0.5}] [expr {$y2 + 0.98}]
    }
    no_ring {
        foreach ring [list $ptap $guard $ntap] {
            erase_ring $ring
        }
    }
    ring_only {
        # The npn unit and the PMOS go, the rings stay
        select cell Q
        delete
        select clear
        erase_box [expr {$x0 - 0.5}] [expr {$y1 - 0.5}] [expr {$x3 + 0.5}] [expr {$y2 + 0.8}]
    }
    nested_inner_side - nested_inner_corner {
        # A second ptap ring 1 um outside the guard ring. One of the two ptap rings loses its left side, the
        # other its lower left corner, so the check must name the break of the inner one.
        lassign [dict get $guard outer] gx1 gy1 gx2 gy2
        set outer [ankerbias::guard_ring [list kind ptap box [list [expr {$gx1 - 1.3}] [expr {$gy1 - 1.3}] \
            [expr {$gx2 + 1.3}] [expr {$gy2 + 1.3}]]]]
        lassign [dict get $outer sides left] olx1 oly1 olx2 oly2
        lassign [dict get $outer sides bottom] obx1 oby1 obx2 oby2
        if {$case eq "nested_inner_side"} {
            erase_box $lx1 $ly1 $lx2 $ly2
            erase_box $olx1 $oby1 $olx2 $oby2
        } else {
            erase_box $lx1 $by1 $lx2 $by2
            erase_box $olx1 $oly1 $olx2 $oly2
        }
    }
    empty {
        # A top cell with nothing in it
        load rings_empty -force
    }
    default {
        error "ring_cases.tcl: unknown case $case"
    }
}
select top cell
gds write [file join [pwd] $case.gds]

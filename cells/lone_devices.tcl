# The sizes of the stage bias cell's lone sg13_hv devices, one table for cells/stage_bias.tcl and for its test cell
# cells/mos_singles.tcl, which source this file. doc/mos_singles.rst gives the reasons for the split and the
# straps. lone_devices NETS returns mos_devices' device dicts for the devices that NETS names, in its order, NETS
# being a dict of device name and its {D net G net S net}. A device not in the table is an error.
proc lone_devices {nets} {
    # XMC carries QR's 1.0 mA and XMH up to 0.6 mA with C at 0 V, hence their wider straps and their source rails
    # doubled on Metal2. XMC's source strap lands off the row's middle, so one side of its rail carries 0.66 mA at
    # the iout row's limit, too much for 1.2 um of Metal1 at 125 C. XMH's two fingers share one source strip, whose
    # Metal1 reaches over both gates to the strap's landing on the rail.
    set sizes {
        MC {w 10.0 l 0.45 fingers 20 strap 1.5 rail 1.2 rail_metal2 1}
        MH {w 10.0 l 1.0 fingers 2 strap 1.0 rail 1.2 rail_metal2 1 source_metal 2.0}
        SW {w 5.0 l 0.45 fingers 2}
        MD {w 2.5 l 1.0 fingers 2}
        DC {w 5.0 l 0.45 fingers 2}
        NS {w 2.0 l 8.0 fingers 1}
        LK {w 0.3 l 20.0 dummy_l 0.45 fingers 1}
        DG {w 0.3 l 10.0 dummy_l 0.45 fingers 1}
        IN {w 0.5 l 0.45 fingers 2}
        DN {w 0.5 l 0.45 fingers 2}
        DM {w 0.5 l 0.45 fingers 2}
        PS {w 8.0 l 2.0 fingers 2}
        PS2 {w 8.0 l 2.0 fingers 2}
        IP {w 0.5 l 10.0 dummy_l 0.45 fingers 1}
        UP {w 0.5 l 0.45 fingers 2}
        US {w 0.5 l 0.45 fingers 2}
        MZ {w 2.0 l 6.0 fingers 2}
    }
    set devices {}
    dict for {name terminals} $nets {
        if {![dict exists $sizes $name]} {
            error "lone_devices: no lone device $name in the table"
        }
        lappend devices [dict merge [dict create name $name] [dict get $sizes $name] [dict create nets $terminals]]
    }
    return $devices
}

mos_singles
===========

mos_singles holds the lone MOS devices of the stage bias cell at the sizes of
netlist/stage_bias.spice, drawn by mos_devices (lib/mos_devices.tcl), and its
rhigh pull-down XRPD from the kit's PCell through rppd_resistor. It is the test
cell that takes them through drc, lvs and pex before the block places them. The
schematic is netlist/mos_singles.spice.

.. image:: mos_singles.png

doc/mos_singles.png is drawn by doc/plot_layout.py (KLayout) from the layout that
cells/mos_singles.tcl builds (``klayout -zz -r doc/plot_layout.py -rd cell=mos_singles``,
run on the layout of this commit). The NMOS devices are in the large ptap ring at
the lower left, the PMOS devices on VDD in the ntap ring above it, XMZ in its own
well to the right of those, the pair in the small ptap ring at the lower right,
and XRPD is the upright 36 um body at the right edge.

Design
------

mos_devices draws each device as one row of fingers with a dummy at each end,
with the row, rails, buses and straps of mos_mirror. The devices of one kind
share a well-tie ring on their bulk net and stand side by side in lines. A source
on the bulk joins the ring through the source rails, so such a device stands at a
line's end or next to another one. Each device gets one Metal3 strap for each of
its drain, gate and source nets, over its own row, for the block to route to.

A device of an even finger count has both dummies on its drain. A one-finger
device has one dummy on its drain, and the dummy at its far end has all its
terminals on the source, so LVS drops it and the schematic leaves it out. The
long-channel switch XDG, the leaker XLK and the PD inverter's XIP have dummies of
the least length (0.45 um), because nothing is matched to them and full-length
dummies would triple their rows.

.. list-table:: Devices
   :header-rows: 1
   :widths: 10 22 14 18 14

   * - Instance
     - Role in the block
     - Block size W/L (um)
     - Drawn as
     - Dummies
   * - XMC
     - cascode over QR
     - 200/0.45
     - 20 fingers of 10/0.45
     - 2 on the drain
   * - XMH
     - helper follower
     - 20/1
     - 2 fingers of 10/1
     - 2 on the drain
   * - XSW
     - IREF switch
     - 10/0.45
     - 2 fingers of 5/0.45
     - 2 on the drain
   * - XMD
     - cascode bias diode
     - 5/1
     - 2 fingers of 2.5/1
     - 2 on the drain
   * - XDC
     - CR pull-down
     - 10/0.45
     - 2 fingers of 5/0.45
     - 2 on the drain
   * - XDG
     - cascode gate pull-down
     - 0.3/10
     - 1 finger
     - 1 of 0.3/0.45
   * - XIN, XDN, XDM
     - PD inverter, NG and MB pull-downs
     - 1/0.45
     - 2 fingers of 0.5/0.45
     - 2 on the drain
   * - XLK
     - CR leaker
     - 0.3/20
     - 1 finger
     - 1 of 0.3/0.45
   * - XPS, XPS2
     - cascode bias mirror
     - 16/2
     - 2 fingers of 8/2
     - 2 on the drain
   * - XIP
     - PD inverter
     - 0.5/10
     - 1 finger
     - 1 of 0.5/0.45
   * - XUP, XUS
     - PG and VS pull-ups
     - 1/0.45
     - 2 fingers of 0.5/0.45
     - 2 on the drain
   * - XMZ
     - cascode bias, own well on Z
     - 4/6
     - 2 fingers of 2/6
     - 2 on the drain
   * - XRPD
     - MB pull-down
     - rhigh 0.5/36
     - one straight segment
     - none

XMC carries QR's current, 1.1 mA at the iout row's limit, and XMH up to 0.6 mA
while the collector supply is off. Both are sized for the kit's limits halved for
125 C: 0.5 mA/um of Metal1, 1 mA/um of Metal2 to Metal5 and 0.2 mA a via cut.

- XMC's straps are 1.5 um of Metal3, with 8 Via2 cuts onto its 1.0 um drain bus.
- XMH's straps are 1.0 um of Metal3, with 4 Via2 cuts onto its drain bus.
- Both source rails are 1.2 um of Metal1 with Metal2 over them and Via1 all along
  (mos_devices' rail_metal2). XMC's source strap lands off the row's middle, so 12
  of its 20 fingers feed the rail from one side, 0.66 mA.
- XMH's two fingers share one source strip. Its Metal1 is 2.0 um wide over both
  gates (mos_devices' source_metal) and reaches the strap's landing on the rail.

The stage_bias note (section Electromigration) gives the cut counts in the block
and the use of each limit. Every other device carries 0.1 mA or less.

In the block each terminal becomes a net of netlist/stage_bias.spice. Here every
terminal has a pin of its own named after the instance and terminal (MC_D, MH_G
and so on), except the sources on GND and VDD, which the rails join to their
rings. netlist/stage_bias.spice still writes these devices as one instance each
(XMH as w=20u m=1, for example). The block's schematic takes the finger split and
the dummies of this table when it is laid out.

The pair, an NMOS mos_mirror with a gate net for each device (rows ``D A B B A D``
and ``D B A A B D``), is not a block device. It is here because it is the only
cell that draws mos_mirror's Metal2 gate buses, so the sign-off run checks them.

Area
----

The areas are the ring boxes of the built GDS, NWell included for the PMOS rings:

.. list-table:: Area by group
   :header-rows: 1
   :widths: 20 10 30

   * - Group
     - um2
     - Largest rows
   * - NMOS (ptap ring on GND)
     - 986
     - XLK with its dummies, 22.5 um; XMC, 19.1 x 10 um
   * - PMOS on VDD (ntap ring)
     - 424
     - XIP, 12.5 um; XPS and XPS2, 10 x 8 um
   * - XMZ (ntap ring on its source)
     - 221
     - 26 um long for its two 6 um fingers
   * - XRPD
     - about 40
     - 36 um of rhigh with its heads and pads

That is about 1670 um2 against the 800 um2 that the plan's floor plan gives these
devices with XRPD. The rings and their clearance take about 500 um2 of it, and
the block can save part of that by sharing rings with the MOS chain. The block's
note will give the area that the placed devices take.

The sign-off run gives the whole test cell 2833.7 um2 and 164 fF of wiring
capacitance, with the pair, XRPD and the space between the groups.

stage_bias
==========

stage_bias sets the quiescent current of an eight-unit npn13G2 output array from
a 100 uA reference. The reference is sunk into IREF, scaled to 10 uA by an
sg13_hv_nmos mirror and to 1.0 mA by an sg13_hv_pmos mirror, and that current sets
the reference unit QR. The helper MH drives the mirror bus MB from QR's collector
node CR, and MB biases QR through RR (2.4 kohm) and the array through RF
(300 ohm) and the pin BIAS. The array sits at eight times QR's current, 8.0 mA.
The schematic is netlist/stage_bias.spice and the layout cells/stage_bias.tcl
(section Layout). Each figure says whether it comes from the schematic or from the
extracted netlist, and names the run that made it.

Design
------

.. list-table:: Ports
   :header-rows: 1
   :widths: 10 40

   * - Port
     - Use
   * - VDD
     - bias rail, 3.0 to 3.6 V
   * - GND
     - ground, emitters, substrate and MOS sources
   * - IREF
     - 100 uA reference, sunk by the cell
   * - PD
     - power-down, active high, from a CMOS gate with fast edges, low at GND and
       high from 3.0 V to VDD. Not an LVCMOS input, because PD switches near one
       NMOS threshold.
   * - BIAS
     - base feed, 300 ohm from the decoupled mirror bus MB
   * - B
     - base of the output array
   * - C
     - collector of the output array, 1.5 V from the stage's load

The MOS chain is ref_mirror with its sizes unchanged (doc/ref_mirror.rst). One
more 2/8 um unit, XNS, drawn among the lone NMOS devices, feeds the cascode bias
with 5 uA.

QR's collector does not sit on CR. The cascode XMC (200/0.45 um) holds it at
VG less XMC's gate-source voltage, whatever CR does. VG is one gate-source
voltage of XMD (5/1 um at 5 uA) above Z, and Z is the source-gate voltage of the
PMOS diode XMZ (4/6 um), which hardly moves with temperature at 5 uA. XMD and XMC
run at similar current densities with their sources near the same voltage, so
their gate-source voltages largely cancel and QR's collector follows Z. The
5 uA comes from XNS through the PMOS mirror XPS and XPS2 (16/2 um each), whose
low current density leaves XPS2 in saturation at a 3.0 V rail.

This arrangement answers two cases of the design review at once:

- With the collector supply off (C at 0 V), the array's base-collector junctions
  pull B down, MH must supply the feed current and CR rises by MH's extra
  gate-source voltage. The cascode absorbs that rise, so QR's collector-emitter
  voltage stays where it was.
- A fixed resistor drop from CR moves QR's collector by about -2 mV/K. A first
  run with three NMOS diodes in place of XMD and XMZ gave QR 1.67 V at -40 C. With
  XMZ, QR moves by less than 0.014 V from -40 to 125 C at each corner (table
  below).

QR's collector sits near 1.40 V at tt rather than at the array's 1.5 V. QR then
dissipates less than an output unit and runs cooler, so the array runs a little
above 1:8.

Every array unit sits over 200 ohm of rppd (XRE0 to XRE7), and QR over four such
segments, two in series and two in parallel (XRQ0 to XRQ3). The drop of about
0.2 V divides the kit's 10 % area mismatch of each npn13G2 by (r + RE) / r,
about 4.9 with r = 51 ohm, and the ratio error from QR's cooler collector by the
same order. Two 7 x 14 um cap_cmim halves (0.297 pF in all) across each array
resistor (XCE0A and XCE0B to XCE7A and XCE7B) make the emitter nearly a ground
again at 80 GHz. They lie above and below their unit in the drawn array
(doc/output_array.rst). doc/mismatch_study.rst gives the four attempts behind
this choice and their cost. At tt, 27 C the ratio
error comes out at +0.31 %, below the +1 to +2 % the plan asked for, and the
bias share reaches 14.78 % at fs_bcs, 125 C, 3.6 V.

.. list-table:: Devices
   :header-rows: 1
   :widths: 10 34 26

   * - Instance
     - Role
     - Size
   * - XIP, XIN
     - power-down inverter, PD to PDB
     - 0.5/10 um PMOS, 2 x 0.5/0.45 um NMOS
   * - XSW
     - IREF switch, opened by PD
     - 2 x 5/0.45 um NMOS
   * - XNA, XNB, XNS
     - NMOS mirror: diode, 10 uA output, 5 uA cascode bias
     - 20, 2 and 1 units of 2/8 um
   * - XNDA, XNDB, XNSD
     - NMOS dummies on NG, PG and VS
     - 8, 2 and 1 units of 2/8 um
   * - XPA, XPB
     - PMOS mirror: diode, 1.0 mA output into CR
     - 1 and 100 units of 2/2 um
   * - XPDA, XPDB
     - PMOS dummies on PG and CR
     - 1 and 10 units of 2/2 um
   * - XPS, XPS2
     - PMOS mirror of the cascode bias
     - 2 x 8/2 um each
   * - XMD, XMZ
     - cascode bias stack from VG to GND
     - 2 x 2.5/1 um NMOS, 2 x 2/6 um PMOS (NWell on Z)
   * - XMC
     - cascode of QR's collector
     - 20 units of 10/0.45 um NMOS
   * - XQR
     - npn reference
     - one npn13G2, Nx=1
   * - XRQ0 to XRQ3
     - QR's emitter resistor, 200 ohm
     - four rppd segments of 2/1.275 um, two by two
   * - XMH
     - helper, source follower from VDD to MB
     - 2 x 10/1 um NMOS
   * - XRR0 to XRR7, XRF
     - RR and RF
     - nine rppd segments of 2/2.045 um
   * - XCD
     - decoupling of MB
     - 8 cap_cmim units of 13 x 13 um
   * - XCC
     - loop compensation, CR to QR's base
     - cap_cmim of 20 x 20 um (0.60 pF)
   * - XRPD0 to XRPD3
     - permanent pull-down of MB
     - four rhigh segments of 0.5/9 um in series
   * - XLK
     - leaker on CR, on while VDD is up
     - 0.3/20 um NMOS
   * - XDN, XDC, XDM
     - power-down pull-downs of NG, CR and MB
     - 2 x 0.5/0.45, 2 x 5/0.45 and 2 x 0.5/0.45 um NMOS
   * - XDG
     - power-down pull-down of VG, released last
     - 0.3/10 um NMOS
   * - XUP, XUS
     - power-down pull-ups of PG and VS
     - 2 x 0.5/0.45 um PMOS each
   * - XMCD, XMHD, XSWD, XMDD, XDCD, XDGD, XIND, XDND, XDMD, XLKD, XPSD, XPS2D, XIPD, XUPD, XUSD, XMZD
     - dummies of the lone devices, on each device's drain, with gate and source on its source
     - two a device of two or more fingers, one a one-finger device; 0.45 um long for XDG, XLK and XIP
   * - XDA
     - antenna diode on PD
     - the kit's dantenna, 4 x 4 um
   * - XQ0 to XQ7
     - output array
     - eight npn13G2, Nx=1, each its own instance
   * - XRE0 to XRE7
     - emitter resistor of each array unit, 200 ohm
     - one rppd segment of 2/1.275 um each
   * - XCE0A to XCE7B
     - bypass of each array unit's emitter resistor, two halves a unit
     - cap_cmim of 7 x 14 um (0.149 pF) each

Reference loop
~~~~~~~~~~~~~~

QR, MH and MB form a loop. CR drives MH, MH drives MB, MB biases QR through RR,
and QR pulls on CR through XMC. CR is a high-impedance node, so it sets the first
pole. MB is the second, at MH's transconductance and MB's resistive load against
XCD's 2.04 pF, near 80 MHz at tt, 27 C. Without compensation the loop crossed over
near 390 MHz with 20 to 25 degrees of margin.

XCC (0.60 pF) from CR to QR's base BR closes a Miller loop around QR and XMC. QR
then acts as an integrator fed from MB through RR, and the loop gain above CR's
pole falls as 1 / (2 pi f RR XCC) times MB's follower gain (0.30 at tt, 27 C,
since RF and RR load MB, read from v(MB) / v(LOOPF) in a scratch copy of the loop
deck on the schematic of commit 1a365d2). The crossover moves to 25 to 33 MHz, below MB's pole, and the
margin rises to 62 to 70 degrees over every corner (section Reference loop
below). XCC's right-half-plane zero, QR's degenerated transconductance (4.0 mS)
over XCC, lies near 1 GHz.

XCC sits at CR, as the plan asks. Nothing is placed in series with XCD, which
keeps MB below 1 ohm at 80 GHz, and XCC adds no load to MB, so the feed and the
start-up are unchanged by it (sections Base feed and Start-up).

Power-down
~~~~~~~~~~

With PD high, XSW opens the IREF path and every node is driven. NG, VG, CR and MB
are pulled to GND and PG and VS to VDD, so both mirrors, the cascode bias and MH
are off, and the array sees its base returned to GND through RF and XDM. The
reference stays connected and its current is blocked, so the IREF pin rises to
the rail.

The order matters on both edges. When PD rises, XDC sinks more than XPB still
sources, so CR and MH fall at once, and the weak XDG lets the cascode go last. The
first schematic pulled VG down within 4 ns while XPB's gate took 20 ns to rise,
which cut QR off, let CR run to the rail and drove the array to 79 mA for 5 ns.
When PD falls, VG must come up stiffly before XPB turns on, or XMC, acting as a
follower while QR has no base drive yet, lifts QR's collector with CR. The first
schematic reached 2.08 V there. The wider XMC (less overdrive), the wider XMD and
the 16/2 um stack source hold it below its DC value now (section Power-down
edges).

This order holds for fast edges only. With PD held near its threshold, or
falling through it slowly, the cell fails. XDN has already starved NG there, so
XNS's 5 uA cascode bias is nearly off and the weak XDG pulls VG down. XMC then
cuts QR off from CR while XPB still sources more than XDC sinks, so CR runs to
the rail and MH drives the output array several times over the iout row's
8.8 mA, for as long as PD stays in that window. A fast edge crosses the window
before any node moves. No bench holds PD between the rails or ramps it slowly.

XIP is long, because a high on PD may be as low as 3.0 V, 0.6 V below a 3.6 V
rail. With a 2/0.45 um XIP the inverter drew 2.8 uA at ff_bcs, 125 C with PD at
3.0 V and VDD at 3.6 V.

XRPD holds MB low when nothing drives it. With IREF open, the PMOS output still
leaks into CR, and without XLK that leakage would lift CR until MH turned on. XLK
drains it. It costs 3 to 9 uA of QR's 1.0 mA while the cell runs, 4.9 uA at tt.

Layout
------

cells/stage_bias.tcl draws the cell from the generators: npn_array for the output
array with QR, mos_mirror for the MOS chain, mos_devices for the lone MOS devices,
rppd_resistor for RR, RF and XRPD, cmim_array for XCD and XCC, and guard_ring
through each of them. Routing goes through ankerbias::track and ankerbias::tap
(Metal4 tracks tapped onto the Metal3 straps) and ankerbias::via_stack in
lib/ankerbias.tcl. The antenna diode XDA is the kit's dantenna PCell, read in as
the rppd and cmim PCells are (lib/kit_devices.py). No device is painted by hand.
The schematic writes every MOS device as drawn: the finger split and the dummies
of mos_singles and ref_mirror, one more unit XNS beside the chain with its own
dummy, and XRPD as four rhigh segments of 9 um.

Floor plan
~~~~~~~~~~

.. image:: stage_bias.png

doc/stage_bias.png is drawn by doc/plot_layout.py (KLayout, ``-rd cell=stage_bias``)
from build/gds/stage_bias.gds of commit 6b0bf24. Orange is TopMetal1 and red the
MIM, olive Metal4 and violet Metal3, blue Metal1, green the diffusion, brown the
rppd and rhigh bodies, and grey the TopMetal2 pads of B and C.

- The output array lies along the lower edge, which faces the gain stage, as
  npn_mirror_degen draws it (doc/output_array.rst): QR at the left end of the
  row, in the array's own ring and on its emitter return, B and C on TopMetal2
  pads in the column at the row's centre, and the bypass halves above and below
  the units on their Metal5 ground sheets, which Metal5 stitches between the
  units join across the slot of B and C (doc/output_array.rst, section Upper
  ground sheet).
- The array's upper ground sheet leaves Metal4 and everything below it free. The
  lone NMOS devices (XMC, XMH, XSW, XMD, XDC, XNS, XLK, XDG, XIN, XDN, XDM) and the
  lone PMOS devices on VDD (XPS, XPS2, XIP, XUP, XUS) stand partly under it, each
  group in its own ring. RR (two rows of four segments), XRPD and RF fill the
  corner above QR, where no sheet lies.
- The MOS chain, ref_mirror's two arrays with NG for its IREF and CR for its OUT,
  stands above the lone NMOS devices, with XMZ in its own well at its right.
- XCD (2 x 4 units of 13 x 13 um) lies over the chain's NMOS half. Its TopMetal1
  plate reaches down the corner to RF's MB end, and its Metal5 plate runs down
  over the lone NMOS devices into the array's upper ground sheet. XCC lies over
  the free space right of the chain, above XMZ.
- The lone devices carry their nets on Metal4 tracks across their straps. The
  tracks meet on Metal3 trunks in the gap between the two groups of lone devices,
  in the channel below the chain and in the corner, where QC runs down to QR's
  collector. VDD enters on the chain's PMOS ring, whose upper side carries a
  Metal4 bar stitched down to it. The chain's VDD strap rises into the stitches,
  and a Metal5 trunk at the right takes VDD down to XMH, XLK and the lone PMOS
  ring.

Area by part
~~~~~~~~~~~~

signoff's stage_bias.area_um2 is 9619.3 um2, 103.5 x 92.9 um (the sign-off run
of c2e6e52's layout, below), against the stretch row's 6000 um2, which is missed.
The footprints are the rings or extents that the cell script prints into
build/log/stage_bias.log. The lone devices and RR lie partly inside the array's
footprint, under its upper sheet, so the parts add up to more than they cover.

.. list-table:: Area by part against the plan's budget (Floor plan and area)
   :header-rows: 1
   :widths: 34 14 14 38

   * - Part
     - Footprint (um2)
     - Budget (um2)
     - Notes
   * - Output array with QR, emitter resistors, bypass halves and ring
     - 4057
     - 1600 + 0 to 1840
     - npn_mirror_degen's 93.1 x 43.6 um; the upper 14 um carry only the sheet
       and the MIMs, and 1049 um2 of lone devices and RR stand under them
   * - MOS chain (ref_mirror)
     - 2495
     - 2500
     - both rings, 70.8 x 35.2 um
   * - Lone NMOS devices, lone PMOS devices, XMZ, XRPD
     - 1172 + 399 + 199 + 61 = 1831
     - 800
     - three rings of their own; doc/mos_singles.rst gives the split
   * - RR and RF
     - 98 + 10 = 108
     - 300
     - 2 um rppd segments in the corner above QR
   * - XCD
     - 0
     - 0 to 100
     - over the chain
   * - XCC
     - 492
     - (in the line above)
     - over free space; nothing under it
   * - Routing, spacing and empty space
     - 1685
     - 1000
     - what the bounding box holds besides the parts; the largest empty pieces are
       the two corners at the right of the chain and of the lone PMOS devices
   * - Whole cell
     - 9619
     - 6200 to 8100
     - stretch row: at most 6000

The array and the lone devices are where the cell exceeds the plan. The array
carries its bypass halves beside its units (4057 um2 against 3440 um2 at most,
doc/output_array.rst), and the lone devices, each in a row between two dummies
and in three rings, take 1831 um2 against 800. XCC could lie over the chain only
if XCD did not fill it. The right column, from the chain's and the array's right
edges at 59 and 81 um to the cell's at 91.5 um, holds the lone PMOS devices, XMZ
and XCC, and about 900 um2 would go if they fitted within the array's width. No attempt
at the stretch row has been made yet: this layout records the area as drawn.

MB at 80 GHz
~~~~~~~~~~~~

MB keeps a plain decoupling capacitor at RF's MB end, with nothing in series
(design review finding 12). RF's MB head rises through a 3 x 3 um stack from
Metal1 to TopMetal1, and XCD's TopMetal1 plate runs down to it. lib/rf_parasitics.py
measures both on the drawn shapes (make build/rf/stage_bias.txt on the layout of
c2e6e52, kit's typical resistances):

.. list-table:: MB's lead
   :header-rows: 1
   :widths: 34 12 12 34

   * - Piece
     - R (ohm)
     - L (pH)
     - Drawn as
   * - Stack at RF's MB head, Metal1 to TopMetal1
     - 1.244
     - 1.48
     - 36 cuts of Via1 to Via4 each, 9 TopVia1
   * - Lead to XCD's MIM
     - 0.040
     - 2.14
     - TopMetal1, 2.96 um wide, 6.5 um long

By hand at 80 GHz, XCD's 2044.6 fF is -j0.973 ohm and the lead's 3.61 pH is
+j1.816 ohm, so MB reads 1.28 + j0.84 ohm, 1.54 ohm, against the 20 ohm that
finding 12 allows. cap_cmim's model has no inductance. If XCD's eight units
carried the kit's cap_rfcmim feed inductance of about 4.5 to 6 pH each
(doc/output_array.rst), in parallel about 0.7 pH more, MB would read about
1.28 + j1.2 ohm, 1.8 ohm.

With RF shorted (the fault feed_short_zfeed of the plan), BIAS sits on RF's MB
head, and the feed reads MB's 1.5 to 1.8 ohm plus the short's own metal, against
the 100 ohm of zfeed. The intact feed adds RF's 300.05 ohm, its own 0.384 fF at
the BIAS end and 0.54 fF of extracted wiring there: by hand 300 / (1 + j 0.139)
+ 1.28 + j0.84 ohm = 295.6 - j40.0 ohm, 298.3 ohm at tt, 27 C. The extracted
netlist gives 300.52 ohm there in the sign-off run (+0.7 %), the schematic
298.78 ohm.

B, C and BIAS
~~~~~~~~~~~~~

The extraction of the whole cell (build/extracted/stage_bias_own.spice of commit
6b0bf24) gives B 18.31 fF in all (10.69 fF to GND, 6.82 fF to the emitter plates,
0.77 fF to C) and C 26.58 fF (17.74 fF to GND, 7.67 fF to the emitter plates,
0.77 fF to B and 0.40 fF to nets of the rest of the cell, QC's 0.15 fF the most).
Before the stitches of the upper ground sheet (c2e6e52) they were 17.96 and
25.40 fF, so B has risen by 1.9 % and C by 4.6 %, within the 5 % that the
stitches may add. B's figures are npn_mirror_degen's (doc/output_array.rst). BIAS carries 0.54 fF of wiring at RF's lower head in the corner above QR, about
55 um from B's pad (design review, third review, minor findings). The gain stage
joins BIAS to B, so that route, in the parent, adds its own capacitance to B. A
TopMetal2 line of 2 um over the Metal5 sheets, taken at 0.05 to 0.1 fF/um, would
add about 3 to 6 fF, a sixth to a third of B's own 18 fF. No such route is drawn
or extracted here.

Electromigration
~~~~~~~~~~~~~~~~

The kit's current densities hold for 11 years at 105 C: Metal1 1 mA/um, Metal2 to
Metal5 2 mA/um, Via1 to Via4 0.4 mA a cut. Black's law with n = 2 and 0.9 eV
halves them at 125 C. The tables give each conductor's use of the limit at 105 C
and at 125 C. Widths are as cells/stage_bias.tcl, cells/lone_devices.tcl and
cells/mos_chain.tcl draw them. The cut counts come from lib/rf_parasitics.py
(``make build/rf/stage_bias.txt`` on the layout of commit 15b8ec9), and each row
names the lines of build/rf/stage_bias.txt that give them.

In normal operation we take the iout row's greatest current, 8.8 mA in the array
and 1.1 mA on QR's path from XPB's sources through the chain, CR and XMC to QR's
collector.

.. list-table:: Use of the kit's limit, at the iout row's greatest current
   :header-rows: 1
   :widths: 40 18 10 10

   * - Conductor
     - Density
     - 105 C
     - 125 C
   * - Emitter return bus, Metal2 and Metal3 4 um, 5.5 mA beside the star
       (doc/output_array.rst)
     - 0.69 mA/um
     - 0.34
     - 0.69
   * - Star, 64 Via3 and Via4 cuts, 9.8 mA (doc/output_array.rst)
     - 0.15 mA a cut
     - 0.38
     - 0.77
   * - Ground return from the star: the lower Metal5 sheet, 79 um wide, to the
       cell's lower edge (the GND pin sits on the star)
     - 0.12 mA/um
     - 0.06
     - 0.12
   * - QR's collector strap, Metal1, Metal2 and Metal3 1.2 um each, 60 Via1 and
       Via2 (QC.collector)
     - 1.1 mA in 6.0 mA; 0.018 mA a cut
     - 0.18
     - 0.37
   * - QC down the corner, Metal3 1.2 um
     - 0.92 mA/um
     - 0.46
     - 0.92
   * - QC and CR tracks, Metal4 2.0 um, and CR's trunk, Metal3 2.0 um
     - 0.55 mA/um
     - 0.28
     - 0.55
   * - Via3 at the corner and at CR's trunk, 15 and 16 cuts (QC.corner,
       CR.trunk_top, CR.trunk_foot)
     - 0.073 mA a cut
     - 0.18
     - 0.37
   * - Via3 onto XMC's straps and XPB's CR strap, 12 cuts each (QC.xmc, CR.xmc,
       CR.xpb)
     - 0.092 mA a cut
     - 0.23
     - 0.46
   * - XMC's source and drain straps, the chain's CR and VDD straps, Metal3 1.5 um
     - 0.73 mA/um
     - 0.37
     - 0.73
   * - Via2 onto XMC's drain bus, 8 cuts (CR.xmc_bus)
     - 0.14 mA a cut
     - 0.34
     - 0.69
   * - XMC's drain bus, Metal2 1.0 um, 0.61 mA beside the strap
     - 0.61 mA/um
     - 0.30
     - 0.61
   * - Via1 onto XMC's drain strips, 2 cuts and 0.11 mA a strip (CR.xmc_strip)
     - 0.055 mA a cut
     - 0.14
     - 0.28
   * - XMC's source and drain strips, Metal1 0.4 um, 0.11 mA in a source strip
     - 0.28 mA/um
     - 0.28
     - 0.55
   * - XMC's source rail, Metal1 and Metal2 1.2 um each, 0.66 mA beside the strap,
       shared by their sheet resistances
     - 0.24 and 0.31 mA/um
     - 0.24
     - 0.49
   * - Via1 along XMC's rail, 141 cuts, and Via2 onto its source strap, 12 cuts
       (QC.xmc_rail)
     - 0.092 mA a cut
     - 0.23
     - 0.46
   * - Via2 onto XPB's CR buses, 8 cuts in each of four rows, 0.29 mA in a row
       (CR.xpb_bus0 to CR.xpb_bus3)
     - 0.036 mA a cut
     - 0.09
     - 0.18
   * - XPB's CR buses, Metal2 0.8 and 1.0 um, 0.15 mA beside the strap
     - 0.18 mA/um
     - 0.09
     - 0.18
   * - Via1 onto XPB's drain strips, 2 cuts and 22 uA a strip (CR.xpb_strip)
     - 0.011 mA a cut
     - 0.03
     - 0.06
   * - Via1 and Via2 from the chain's VDD strap onto each PMOS source rail, 4 cuts
       each, 0.54 mA onto the rail of the middle rows (VDD.xpb_rail0 to
       VDD.xpb_rail2)
     - 0.14 mA a cut
     - 0.34
     - 0.67
   * - PMOS source rail of the middle rows, Metal1 0.6 um, 0.27 mA on each side of
       the strap
     - 0.45 mA/um
     - 0.45
     - 0.90

With C at 0 V the array's base-collector junctions clamp B, and RF draws its
whole current from MB through XMH. XMH's own drain current also carries the small
currents of RR, XRPD and XDM into MB. The dc bench at vcc = 0 over the conditions
of the row vce_max_vcc_off at every corner (``signoff sim signoff/ankerbias.toml
dc --at vcc=0 --at temp=-40,27,125 --at vdd=3.0,3.3,3.6 --samples 0 -j 3``, on the
extracted netlist of commit 15b8ec9) gives RF's current as ifeed_ua, at most
569 uA at ff_wcs, 125 C and 3.6 V. XMH's drain current was read from scratch
copies of the same 63 decks, with a 0 V source in series with the VDD side of
each of XMH's two fingers. It is at most 583 uA, at the same condition. The
rows below take 583 uA from the chain's ring to the MB column and 569 uA from
there to RF's head.

.. list-table:: Use of the kit's limit with C at 0 V, at ff_wcs, 125 C, 3.6 V
   :header-rows: 1
   :widths: 40 18 10 10

   * - Conductor
     - Density
     - 105 C
     - 125 C
   * - Via1 to Via3 from the chain's ring up to the VDD bar, 340 cuts each
       (VDD.ring)
     - 0.002 mA a cut
     - 0.00
     - 0.01
   * - VDD bar over the ring's upper side, Metal4 1.5 um
     - 0.39 mA/um
     - 0.19
     - 0.39
   * - Via4 from the bar to the VDD trunk, 6 cuts (VDD.trunk_top)
     - 0.097 mA a cut
     - 0.24
     - 0.49
   * - VDD trunk, Metal5 1.0 um, and riser, Metal4 1.0 um
     - 0.58 mA/um
     - 0.29
     - 0.58
   * - Via4 from the trunk to the riser, 8 cuts (VDD.trunk_foot)
     - 0.073 mA a cut
     - 0.18
     - 0.36
   * - VDD track to XMH, Metal4 1.2 um
     - 0.49 mA/um
     - 0.24
     - 0.49
   * - Via3 onto XMH's drain strap, 6 cuts (VDD.xmh)
     - 0.097 mA a cut
     - 0.24
     - 0.49
   * - XMH's drain and source straps, Metal3 1.0 um
     - 0.58 mA/um
     - 0.29
     - 0.58
   * - Via2 onto XMH's drain bus, 4 cuts (VDD.xmh_bus)
     - 0.15 mA a cut
     - 0.36
     - 0.73
   * - XMH's drain bus, Metal2 1.0 um, one finger's 0.29 mA beside the strap
     - 0.29 mA/um
     - 0.15
     - 0.29
   * - Via1 onto XMH's drain strips, 2 cuts and 0.29 mA a strip (VDD.xmh_strip)
     - 0.15 mA a cut
     - 0.36
     - 0.73
   * - XMH's drain strips, Metal1 0.4 um, 0.15 mA on each side of the bus
     - 0.36 mA/um
     - 0.36
     - 0.73
   * - XMH's shared source strip, Metal1 2.0 um, reaching over the strap's
       landing on the rail
     - 0.29 mA/um
     - 0.29
     - 0.58
   * - XMH's source rail, Metal1 and Metal2 1.2 um each, with the whole current
       beside the landing, shared by their sheet resistances
     - 0.22 and 0.27 mA/um
     - 0.22
     - 0.43
   * - Via1 along XMH's rail, 45 cuts, and Via2 onto its source strap, 6 cuts
       (MB.xmh_rail)
     - 0.097 mA a cut
     - 0.24
     - 0.49
   * - Via3 onto the MB track, 6 cuts (MB.xmh)
     - 0.097 mA a cut
     - 0.24
     - 0.49
   * - MB track, Metal4 1.2 um
     - 0.49 mA/um
     - 0.24
     - 0.49
   * - Via2 and Via3 down to the MB column, 9 cuts each (MB.column)
     - 0.065 mA a cut
     - 0.16
     - 0.32
   * - MB column and feed to RF's head, Metal2 1.2 um, 569 uA
     - 0.47 mA/um
     - 0.24
     - 0.47
   * - Via1 into RF's head, 36 cuts (MB.stack)
     - 0.016 mA a cut
     - 0.04
     - 0.08
   * - RF's head with the stack's Metal1, 2.96 um
     - 0.19 mA/um
     - 0.19
     - 0.38

Every conductor and via in both tables holds the kit's limit derated to 125 C.
The highest uses are QC's Metal3 down the corner, 1.2 um at 92 %, and the PMOS
source rail of the middle rows at 90 % if the VDD strap fed it alone (the ring
feeds its ends too). On XMH's path the highest are the Via2 and Via1 cuts onto
its drain bus and strips and its drain strips' Metal1, at 73 %.

VDD enters on the chain's PMOS ring. Its upper side is 1 um of Metal1 under the
1.5 um Metal4 bar, joined to it by the 340 cuts a level above. With C at 0 V the
cell draws up to 1.60 mA from VDD (ivdd_ma in the same run and condition). Along
the side the Metal1 takes about a third of a current by the two sheet
resistances (0.110 and 0.088 ohm/sq), so a parent that lands VDD at one end of
the side would put about 0.56 mA into the Metal1, 111 % of the derated limit. VDD
must therefore land along the side or on the bar.

Heating
~~~~~~~

The kit's npn13G2 model gives each unit its own thermal node (design review, third
review, minor findings). Within the array, QR at the row's end runs 0.13 K cooler
than the outputs' mean (doc/output_array.rst, section Heating between units). The
hand figure of +0.10 % of ratio at 27 C took -2 mV/K for Vbe. The layout review
(design review, sixth review, L2) read the kit's model instead: a lone npn13G2 at
1 mA gives -0.77 mV/K, and 1 K more on QR's dtemp in the extracted netlist at tt,
27 C, 3.3 V moves the ratio by 0.28 % (the reviewer's scratch runs, not kept in
the repository), so 0.13 K is about +0.04 %. The block adds XMC, 0.71 mW at tt, 27 C (1.0 mA from CR at
2.10 V to QC at 1.39 V at tt, 27 C, 3.3 V in the sign-off run), about 26 um from QR and 20 to 61 um from the outputs. As a point
source on a silicon half-space (k = 148 W/m K) it warms QR by 0.029 K and the
outputs by 0.026 K on average, so QR runs 0.003 K warmer, -0.003 % of ratio. XPB
(1.2 mW, 1.0 mA across 1.19 V) lies 60 to 100 um from every unit and warms each
by 0.013 to 0.021 K. The
heating of the MOS devices moves the ratio by less than 0.01 %.

Antenna diode
~~~~~~~~~~~~~

PD drives only gates, so XDA, the kit's dantenna, sits on PD inside the cell, in
the channel above the lone NMOS ring. It is 4 x 4 um, not the kit's least
0.78 um, because the kit's model stops ngspice's transient where PD falls to 0 V:
a deck that holds the diode alone stops at 27 and 125 C at 0.78 and 1.0 um and
runs at 2.0 to 3.0 um at -40, 27 and 125 C on both edges, while inside the cell
2.5 um still stopped the startup bench at ff_bcs and ff_wcs, 125 C, and 3.0, 4.0
and 6.0 um ran there. The model's darea has nbv = 48.9 with tt = 0.7 us and
360 kohm of series resistance at 0.78 um, and a copy without any one of these
runs; the kit's own issue tracker shows the same darea trouble in the IO pads
(IHP-Open-PDK issue 921). With 4 um the sign-off run measured every startup
condition. The diode adds about 15 fF to PD, whose wiring holds 40.7 fF.

signoff runs no antenna rules, so ``make antenna`` runs the kit's KLayout DRC
runner in antenna-only mode (libs.tech/klayout/tech/drc/run_drc.py
--antenna_only, which runs rule_decks/antenna.drc with the values of the kit's
sg13g2_tech_mod.json) on build/gds/stage_bias.gds in build/antenna, with 600 s
allowed. lib/antenna_check.py reads the report that it writes
(stage_bias_stage_bias_antenna.lyrdb) and prints one line with the violations per
rule. It fails on any violation, on a missing, empty or unreadable report, on a
report without all 31 categories of the deck (so that a run that checked nothing
cannot pass), and when the runner exits non-zero or runs out of time. The 31
rules are Ant.a (GatPoly over field, 200 times the connected gate area) and Ant.c
(Cont, 20 times), Ant.b and Ant.e on the cumulative metal from Metal1 up to each
of the seven metals (200 times without a diode on the net, 20000 times with
one), Ant.d and Ant.f on the cumulative vias up to each of the six via levels
(20 and 500 times), and Ant.g to Ant.i on the diodes themselves (at least
0.16 um2, no dantenna in NWell, no dpantenna in PWell). The deck counts a net as
protected when any diffusion over 0.16 um2 joins it on any level, and takes each level's ratio
on the net as it is joined up to that level: on PD the Metal3 ratios differ from
gate to gate, because the devices' straps meet only on the Metal4 tracks, and
the Metal4 ratio is the same for all six devices.

On the block of commit 91a6dcb (``make antenna``, 4.5 s with Magic's build of the
layout, the runner 3.4 s of it) the deck found 0 violations in each of the 31
rules. With XDA every gate of the block lies on a net with diffusion, so every
gate comes under Ant.e's 20000, and the largest cumulative metal ratio is 83 (the deck's
own ratios, printed by a scratch copy of antenna.drc). stage_bias_nodiode, the
same layout without XDA, passes too: PD's gates come under Ant.b's 200 there and
reach 5.4 at most.

The failing copy, tests/cases/antenna_pd_stub.patch (a deliberate test bug that
tests/antenna_tests.tcl applies to a copy of cells/ and lib/ under build/tests),
leaves XDA out and runs PD's Metal4 track on past the cell's right edge into a
stub 4 um wide, as a parent's long route of PD would. On Metal4 all six gates on
PD are joined, XIP 5.0, XIN 0.45, XDN 0.45, XDG 3.0, XDC 4.5 and XDM 0.45 um2
of gate by netlist/stage_bias.spice, 13.85 um2 in all. By hand Ant.b then flags
200 x 13.85 = 2770 um2 of metal whatever else PD holds, 692.5 um of the stub, and
with PD's own wiring (up to 5.4 of the 200) from 2695 um2, about 671 um. At the
patch's 1400 um (5609 um2 with the 0.4 um neck to the track, twice the figure) the
deck flags all ten gate polygons of PD in Ant.b_Metal4 and, since the ratio is
cumulative, in Ant.b_Metal5, Ant.b_TopMetal1 and Ant.b_TopMetal2: 40 violations and
nothing else, at a Metal4 ratio of 406.8 and a cumulative one of up to 410.4. The
tests hold 760 um (1.1 times the figure) to fail and 600 um (0.87 times) to pass.
Two further runs of the same copy outside the tests passed at 660 um and failed at 690 um.

Extraction
~~~~~~~~~~

Magic's resistance extraction, which signoff runs for parasitics = "rc", stops on
signal 11 at any diode: the kit's dantenna PCell and Magic's own ndiode paint
both stopped it, and the cell without the diode extracts in 4 s. make therefore
builds stage_bias_nodiode, the same layout without XDA (cells/stage_bias.tcl with
ANKERBIAS_WITHOUT_DIODE set), which signoff checks for drc and lvs and extracts
with R and C against the schematic without XDA, and adds XDA's line back into the
extracted netlist (build/extracted/stage_bias_own.spice). The [[cell]] entry of
stage_bias names that file as its extracted netlist, and signoff's pex check holds
it to the whole schematic and to Magic's capacitance. drc and lvs run on the
layout with the diode. The wiring from PD to the diode gets no resistance, and
signoff/pending keeps the item open as own:pex:stage_bias_diode. In the sign-off run
the extracted netlist holds 790.1 fF of wiring capacitance and 2621 wiring
resistors.

Testbenches
-----------

The benches are plain ngspice decks fed from ``{vdd}``, ``{vcc}`` and ``{iref}``,
each a [[bench]] of signoff/ankerbias.toml. Each leaves the kit's mismatch on and
sets no seed.

.. list-table::
   :header-rows: 1
   :widths: 10 22 40

   * - Bench
     - Deck
     - Figures
   * - dc
     - bench/dc.sp
     - iout_ma (current into C), ratio_dev_pct (100 (Iout / (8 Iqr) - 1), with
       Iqr read from QR's device), bias_pct (current into VDD and IREF over
       Iout), vce_max_v (the larger of QR's collector-emitter voltage v(QC) and
       the array's v(C)), and the operating point
   * - supply
     - bench/supply.sp
     - iout_change_pct, 100 (Iout(3.6 V) / Iout(3.0 V) - 1), the deck stepping
       the rail itself
   * - pd
     - bench/pd.sp
     - ipd_ua, the current into VDD, C and IREF with PD at 3.0 V, its least
       high level, and the IREF pin voltage, v(CR) and the other inner nodes
   * - open
     - bench/open.sp
     - iout_ua, the current into C with the IREF pin open
   * - pdstep
     - bench/pd_step.sp
     - a transient with PD released at 1 us and asserted at 3 us: qc_max_v (the
       largest v(QC) after release), iout_peak_on_ma and iout_peak_off_ma (the
       largest output current after each edge) and iout_ma just before the second
       edge. No row reads it yet.
   * - feed
     - bench/feed.sp
     - zfeed_ohm, the magnitude of the impedance into BIAS at 80 GHz with B joined
       to BIAS only for DC through a 1 mH bench inductor (zfeed_re_ohm and
       zfeed_im_ohm beside it), and rin_b_min_ohm, the least real part of the
       impedance at B from 100 MHz to 100 GHz with B joined to BIAS. Ports only.
   * - loop
     - bench/loop.tcl, bench/loop.sp
     - pm_deg and fc_mhz, the phase margin and crossover of the loop broken at MH's
       gate, with gain_low_db (the loop gain at 1 kHz)
   * - startup
     - bench/startup.sp
     - t_settle_us, from PD starting to fall until the output current stays within
       2 % of its value at 3.2 us, and for a second cell whose rail rises from 0 V
       in 0.1 us with PD low: qc_max_ramp_v and ramp_peak_pct
   * - loopstep
     - bench/loop_step.sp
     - a transient with 1 uA stepped into BIAS at 0.1 us and IREF raised by 5 % at
       0.4 us: cr_step_mv, iref_step_overshoot_pct and the waveform of v(CR) and
       the output current. No row reads it.

IREF comes from its own bench supply in dc and supply, so the VDD source carries
the cell's current alone and IREF is counted once. In pd and pdstep the reference is a
bench sg13_hv_pmos mirror from a supply at the rail, so its compliance ends at
VDD. The
dc bench joins BIAS to B through a 0 V source, which reads the array's base
current (ifeed_ua). With the IREF pin open, the open bench starts its operating
point from IREF at 0 V, because ngspice's source stepping otherwise failed at
ff_bcs, 27 C, 3.6 V and three more conditions.

The loop bench is a command bench. bench/loop.tcl copies the netlist that signoff
gives, moves the gate of every sg13_hv_nmos with its gate on CR and MB on its
source or drain to a new net LOOPF, and adds CR and LOOPF to the cell's ports.
bench/loop.sp joins them again through a 0 V source, so the operating point is
kept, and runs two ac sweeps from 1 kHz to 100 GHz, one driving that source and
one driving a current into CR. The loop gain follows from Middlebrook's double
injection (bench/loop_gain.tcl), which counts MH's gate capacitance on CR, and
the margin is taken at every unity crossing, the least one reported. The edit
matches CR and MB also as the pieces CR__N and MB__N of an extracted net, so the
same bench runs on the layout's netlist once CR and MB are labelled there.

Newton's first guess puts every npn13G2 thermal node at 0 K, and from there the
self-heating can run away to NaN. Once XCC was added, the supply bench's first
operating point at ff_wcs, -40 C failed that way in QR, and with the emitter
resistors the dc bench failed at 3 of 63 conditions and the open bench at 11 of
28. The dc, supply, feed, loop and loopstep benches therefore start the nine
thermal nodes at 15 K, near their running rise, and CR at 2.0 V (nodesets). The
open bench starts them at 0 K, the rise of an idle device. The nodesets name the
schematic's instances (xdut.xq0.t and so on), and ngspice only warns about a
nodeset on a missing node, so an extracted netlist with renamed devices may meet
the failures again. signoff renames them for the extracted netlist into names
that it does not hold (signoff/pending, the rows whose reasons start with
'tool:'), and because Magic names the pieces of a net differently from build to
build, the same layout may converge in one run and not in the next. The .ci/run
of commit 7e26eed lost the feed bench's operating point at ss_wcs, 27 C, where
the run of 18c797f, with the same layout, had converged everywhere. With the
nodesets given back the deck converged there and read 326.30 ohm. make open-own
and make feed-own rerun signoff's own decks that way (bench/open_own.tcl).

Every simulation runs with reltol 1e-4 and rshunt 1e12 ([spice] in
signoff/ankerbias.toml, and the headers that tests/run.tcl writes). At ngspice's
default reltol of 1e-3 the operating point of the reference loop depended on
Newton's starting point: three nodesets at ss_bcs, -40 C, 3.0 V gave QR 0.983,
0.992 and 1.002 mA and the ratio -0.31 to +0.14 %, and at 1e-4 they agree to
0.01 points. rshunt puts 1 pA/V on every node. Without it the rppd segments'
nodes went singular in gmin stepping, and the supply and open benches lost the
operating point at 2 of 275 conditions.

The startup transient runs with a 2 ns maximum step, and the deck fails a run
that takes more than 20000 time points, so its length is bounded by a count. Each
run takes about 1700 points.

Operating point
---------------

At tt, 27 C, VDD 3.3 V and C at 1.5 V, ``make char-stage_bias`` on the schematic
of commit c4216a3 printed the figures below. The emitter voltages come from a
scratch copy of the dc bench that also printed them.

.. list-table::
   :header-rows: 1
   :widths: 14 10 30

   * - Quantity
     - Value
     - Note
   * - v(IREF)
     - 1.2736 V
     - NMOS diode through XSW
   * - v(PG)
     - 1.8146 V
     - as in ref_mirror's bench
   * - v(CR)
     - 2.0805 V
     - MB plus MH's gate-source voltage
   * - v(VG)
     - 2.4613 V
     -
   * - v(Z)
     - 1.4040 V
     -
   * - v(QC)
     - 1.4099 V
     - QR's collector
   * - v(ER)
     - 0.1994 V
     - QR's emitter, over 200.09 ohm
   * - v(E0) to v(E7)
     - 0.2000 V
     - the array's emitters
   * - v(MB)
     - 1.0777 V
     -
   * - v(B)
     - 1.0738 V
     -
   * - QR collector current
     - 0.99655 mA
     -
   * - Output current
     - 7.9971 mA
     - 0.99964 mA a unit
   * - Array base current
     - 13.108 uA
     - through RF
   * - Current into VDD
     - 1.0456 mA
     -
   * - ratio_dev_pct
     - +0.30965 %
     -
   * - bias_pct
     - 14.325 %
     -

Hand calculation
----------------

We check each dc figure at tt, 27 C and 3.3 V against a calculation from the
chain. Inputs from other runs:

- ref_mirror's bench (bench/ref_mirror.sp) at the same corner with OUT moved from
  1.9 V to v(CR) of the dc bench, in a scratch copy: the NMOS stage reads
  +0.29497 % with PG at 1.8146 V, as here, and XPB gives 1.0015 mA with OUT at
  2.0805 V. At a 3.0 V rail it gives 0.99734 mA at 2.0819 V, and at 3.6 V
  1.0043 mA at 2.0786 V.
- bench/stage_bias_parts.sp (plain ngspice, mos_tt and res_typ, 27 C): XLK takes
  4.9748 uA with its drain at 2.0805 V, 4.0411 uA at 3.0 V and 5.8909 uA at 3.6 V,
  and XRPD takes 9.2196 uA at 1.0777 V.

The chain:

- XPB = 1.0015 mA
- Iqr = XPB - XLK = 1.0015 - 0.0049748 = 0.99653 mA

The npn ratio follows from QR's lower collector-emitter voltage. QR's emitter
sits at 0.1994 V and an array unit's at 0.2000 V, so QR sees 1.4099 - 0.1994 =
1.2105 V and the array 1.5 - 0.2000 = 1.3000 V, a difference of 0.0895 V. An
output unit at the same base voltage runs hotter by rth x Ic x 0.0895 V, where
rth = 3260 x 4^0.9 = 11352 K/W (the model's rth at Nx = 1). At a fixed intrinsic
base-emitter voltage the collector current rises by
a = (XIS + (EA - Vbe') / Vt) / (NF T) a kelvin. With XIS = 2.3, EA = 1.056 V,
NF = 1.018, Vbe' = 0.873 - 0.028 = 0.845 V and T = 317 K (27 C plus 17 K of
self-heating, Vt = 27.3 mV), a = 0.0311 /K. At 1 mA a unit runs at 44 % of its
IKF (2.25 mA), where the high-injection term takes 0.235 of each change of the
transfer current, so a' = 0.765 a = 0.0238 /K and the effective thermal voltage is
Vt / 0.765 = 35.7 mV. These figures come from the netlist without degeneration,
whose units ran 2 K hotter at 1.5 V. With the model's emitter resistance (28 ohm)
and the external 200.25 ohm, 228 mV at 1 mA, and the heating that the extra
current brings,

   d ln Ic = a' rth Ic dVce / (1 + Ic RE / Vt' - a' rth Ic Vce)
           = 0.2702 /V x 0.0895 V / (1 + 6.394 - 0.351) = 0.343 %

and the Early voltage of 189 V adds 0.0895 / 189 = 0.047 %, so the hand ratio
error is +0.39 %, or about -4.4 % for every volt that QR's collector rises. The
degeneration divides the ratio's sensitivity to QR's collector, and with it the
spread over corners, by 4.6 against -20.1 % a volt without it.

.. list-table:: Hand calculation against the dc and supply benches, tt, 27 C, 3.3 V
   :header-rows: 1
   :widths: 14 34 10 10 10

   * - Figure
     - Hand calculation
     - Hand
     - Bench
     - Difference
   * - ratio_dev_pct
     - self-heating and Early effect as above
     - +0.39 %
     - +0.30965 %
     - -0.08 points
   * - iout_ma
     - 8 x 0.99653 mA x 1.0039
     - 8.0033 mA
     - 7.9971 mA
     - -0.08 %
   * - bias_pct
     - (XPB 1.0015 + XPA 0.010030 + XNS and XPS2 2 x 0.005015 + MH 0.023957
       + IREF 0.1) mA / 8.0033 mA, with MH the array's 13.108 uA, QR's 1.629 uA
       and XRPD's 9.220 uA
     - 14.313 %
     - 14.325 %
     - +0.08 %
   * - vce_max_v
     - the larger of v(C) = 1.5 V and v(QC), both against GND
     - 1.5 V
     - 1.5 V
     - 0
   * - iout_change_pct
     - XPB 0.99734 to 1.0043 mA from ref_mirror with OUT at v(CR), less XLK
       (Iqr +0.514 %), and v(QC) up by 2.6 mV (-0.011 points)
     - +0.503 %
     - +0.50829 %
     - +0.005 points

A factor of 2 in any figure, a ratio error of the wrong sign (-0.39 %), IREF
counted twice (15.56 %) or the rail step taken the wrong way round (-0.51 %) would
each land outside these differences. tests/run.tcl holds the dc and supply
benches to these hand values (within 1 % for iout_ma and bias_pct, 0.5 points for
ratio_dev_pct and 0.1 points for iout_change_pct) on every make test. The bench
figures are those of make char-stage_bias on the schematic of commit c4216a3.

vce_max_v reads each collector against GND. With the emitters 0.2 V up, that
overstates the collector-emitter voltage by the emitter drop, so the row is held
on a bound from above.

Extracted against schematic
---------------------------

The extracted figures come from the sign-off run of 2026-12-20 on the layout and
netlists of commit c2e6e52 (``signoff run signoff/ankerbias.toml``, 1051 s,
SIGNOFF PASS; iref_open from ``make open-own`` on that run's own decks). The
schematic figures come from ``make char-stage_bias`` on the schematic of the same
commit, the same benches, corners, temperatures, supplies and 40 fixed seeds. The
last column names what moves a figure where the two differ by more than a tenth
of the schematic figure's margin to its limit, and the runs that show it follow
the table.

The layout of commit 6b0bf24 adds the stitches of the upper ground sheet and
widens XMH's and QR's paths (sections B, C and BIAS and Electromigration). Its
sign-off run (``make signoff``, 2026-12-21, 1196 s, SIGNOFF PASS) moved no row's
worst figure by more than a tenth of its margin: iout 7.9359 to 8.0863 mA,
ratio_typ +0.6837 %, ratio_mc -5.507 to +6.879 %, supply +1.0571 %, zfeed
273.64 ohm, iout_mc 7.519 to 8.516 mA and zin_b_positive 3.239 ohm, the rest as
in the table.

.. list-table:: Worst figure of each row, schematic and extracted
   :header-rows: 1
   :widths: 13 11 22 22 8 24

   * - Row
     - Limit
     - Schematic
     - Extracted
     - Tenth of margin
     - Moved by
   * - iout
     - 7.2 to 8.8 mA
     - 7.9184 (ss_wcs, 125 C, 3.0 V), 8.0568 (ff_bcs, 125 C, 3.6 V)
     - 7.9381 (ss_wcs, 125 C, 3.0 V), 8.0912 (ff_bcs, 125 C, 3.6 V)
     - 0.072, 0.074
     - within a tenth
   * - ratio_typ
     - -3 to 3 %
     - +0.3612 (tt)
     - +0.6881 (tt)
     - 0.264
     - the wiring resistance of QR's middle node EM
   * - ratio_mc
     - -8 to 8 % at 3 sigma
     - -6.016 to +9.240, missed (tt, 40 samples)
     - -5.503 to +6.883 (tt, 40 samples)
     - missed
     - the samples' draws, not a parasitic
   * - bias_share
     - at most 15 %
     - 14.775 (fs_bcs, 125 C, 3.6 V)
     - 14.731 (fs_bcs, 125 C, 3.6 V)
     - 0.023
     - the ratio's shift, through the output current
   * - vce_max
     - at most 1.6 V
     - 1.5 (every condition)
     - 1.5 (every condition)
     - 0.010
     - none
   * - zfeed
     - at least 100 ohm
     - 272.42 (ff_bcs, -40 C)
     - 273.99 (ff_bcs, -40 C)
     - 17.2
     - within a tenth
   * - supply
     - -2 to 2 %
     - +0.9625 (ss_wcs, 125 C)
     - +1.0829 (ss_wcs, 125 C)
     - 0.104
     - wiring resistance of several nets
   * - power_down
     - at most 5 uA
     - 0.02772 (ff_bcs, 125 C, 3.6 V)
     - 0.02746 (ff_bcs, 125 C, 3.6 V)
     - 0.497
     - within a tenth
   * - loop_pm
     - at least 45 degrees
     - 62.10 (ff_bcs, -40 C, 3.6 V)
     - 62.74 (ff_bcs, -40 C, 3.6 V)
     - 1.71
     - within a tenth
   * - startup (stretch)
     - at most 1 us
     - 0.4592 (ss_wcs, 125 C)
     - 0.5230 (ss_wcs, 125 C)
     - 0.054
     - PG's wiring capacitance
   * - ratio_all (stretch)
     - -3 to 3 %
     - +0.1306 to +0.6970 (ff_bcs, -40 C, 3.0 V)
     - +0.4135 to +1.0632 (ff_bcs, -40 C, 3.0 V)
     - 0.230
     - as ratio_typ
   * - iref_open (stretch)
     - at most 5 uA
     - 0.000772 (ff_bcs, 125 C, 3.6 V)
     - 0.000776 (ff_bcs, 125 C, 3.6 V)
     - 0.50
     - within a tenth
   * - area (stretch)
     - at most 6000 um2
     - (no layout)
     - 9619.3, missed
     - 
     - section Area by part
   * - vce_max_vcc_off (project, stretch)
     - at most 1.6 V
     - 1.4818 (ss_wcs, 125 C, 3.0 V)
     - 1.4832 (ss_wcs, 125 C, 3.0 V)
     - 0.012
     - within a tenth
   * - iout_mc (project, stretch)
     - 7.2 to 8.8 mA at 3 sigma
     - 7.459 to 8.754 (tt, 40 samples)
     - 7.524 to 8.522 (tt, 40 samples)
     - 0.0046
     - the samples' draws, as ratio_mc
   * - zin_b_positive (project, stretch)
     - at least 0 ohm
     - 6.346 (sf_wcs, -40 C)
     - 3.211 (sf_wcs, -40 C)
     - 0.635
     - B's wiring capacitance

``make char-parasitics`` writes copies of the extracted netlist in which
study/extracted/parasitic_copy.awk sets the wiring resistors of some nets to
1 mohm or drops their wiring capacitors, and simulates each at the condition where
the figure falls (signoff sim, on c2e6e52):

.. list-table:: Copies of the extracted netlist
   :header-rows: 1
   :widths: 34 22 22

   * - Copy
     - Condition
     - Figure
   * - The extracted netlist itself (sign-off run)
     - tt, 27 C, 3.3 V
     - ratio_dev_pct +0.6881
   * - Every wiring resistance taken out
     - tt, 27 C, 3.3 V
     - ratio_dev_pct +0.3706
   * - EM's wiring resistance taken out
     - tt, 27 C, 3.3 V
     - ratio_dev_pct -0.4909
   * - GND's wiring resistance taken out
     - tt, 27 C, 3.3 V
     - ratio_dev_pct +0.9009
   * - The extracted netlist itself (sign-off run)
     - ss_wcs, 125 C
     - iout_change_pct +1.0829
   * - Every wiring resistance taken out
     - ss_wcs, 125 C
     - iout_change_pct +0.9443
   * - GND's, EM's or VDD's wiring resistance taken out
     - ss_wcs, 125 C
     - iout_change_pct +1.0477, +1.0578, +1.0704
   * - PG's wiring capacitance taken out
     - ss_wcs, 125 C
     - t_settle_us 0.4403 (0.5230 with it)
   * - B's wiring capacitance taken out
     - sf_wcs, -40 C
     - rin_b_min_ohm 6.412 (3.211 with it)

- ratio_typ, ratio_all and bias_share. The kit's rppd model, called with
  postsim = 1 as the extraction writes it, leaves out the contact resistance of
  each head (rqrc / w, 2.25 ohm for a 2 um segment), because the extraction is to
  bring it as wiring. Magic gives no resistance to the wires that touch an
  npn13G2, so the heads at every emitter lose it, while QR's middle node EM, which
  touches only resistor heads, gets it back (2.50 and 2.83 ohm a head in the
  extracted netlist). QR is then degenerated by about 1.1 ohm more than an output,
  and the ratio reads higher. With every wiring resistance taken out the extracted
  ratio falls to +0.371 %, the schematic's +0.361 %, and with EM's alone it
  overshoots to -0.491 %, because the heads that the model left out at QR's middle
  are gone too. By hand, giving each emitter head its 2.25 ohm back (1.125 ohm
  for QR's two parallel segments) lowers the extracted ratio by about 0.45 points,
  to about +0.24 %. The silicon has the contact at every head. Section Emitter
  return measures the emitter paths on the drawn shapes, and in the extraction
  of commit 93a0f62 finds Magic's contact at every head. bias_share follows: the
  output current rises with the ratio.
- supply. Taking every wiring resistance out gives +0.944 %, the schematic's
  +0.963 %. No single net carries the shift: GND's, EM's and VDD's wiring each
  account for 0.035, 0.025 and 0.013 points of the 0.139.
- startup. PG holds 187 fF of extracted wiring (the straps across both mirrors and
  the track to XUP), 14 % on top of its 1.38 pF, and the start-up time is PG's
  charge over XNB's 10 uA (section Start-up). Without that wiring the copy settles
  in 0.440 us.
- zin_b_positive. B holds 17.96 fF of wiring, 7.06 fF of it to the emitter plates,
  which the array's own input sees near 100 GHz. Without B's wiring the copy
  reads 6.412 ohm, the schematic's 6.346 ohm.
- ratio_mc and iout_mc. The two netlists write their devices in other orders, so
  the 40 fixed seeds give each npn13G2 and rppd other draws. The schematic's 40
  samples hold one at +10.38 %, and their 3 sigma reaches 9.24 %, past the row's
  8 %. 300 samples at tt, 27 C, 3.3 V give on the schematic a mean of +0.720 %
  and a sigma of 2.282 % (-6.13 to +7.57 % at 3 sigma), and on the extracted
  netlist +0.586 % and 2.167 % (-5.92 to +7.09 %) (signoff sim --samples 300 on
  c2e6e52, bench/sample_stats.awk). Both hold the row over 300 samples, with 0.4
  to 0.9 points to spare, and a 40-sample run can miss it: the sign-off row is
  met on the extracted netlist's 40 samples with 1.1 points.

Emitter return
--------------

The ratio rows judge QR's emitter path against the outputs' as the extraction
draws them. Magic's resistance extraction does carry the wiring of the emitter
nets, of QR's middle EM and of GND, but it joins every npn13G2 terminal at its
net's root, which is the net's label. Each output's emitter therefore sits on
its TopMetal1 label and QR's on its Metal4 label ER, and the stack from the
emitter's own Metal2 up to the label is left out. ``make emitter-return``
measures these paths on the drawn shapes of build/gds/stage_bias.gds with
lib/emitter_return.py, writes a copy of the extracted netlist with that network
in place of Magic's (bench/emitter_copy.tcl), reruns the dc bench on the copy at
every condition of iout, ratio_typ and ratio_all, and prints each figure beside
the extracted netlist's (bench/emitter_judge.tcl). It fails on a value past a
row's limits and on a figure missing from either run. signoff/pending keeps the
row own:pex:npn_wire_resistance for it.

What the check measures
~~~~~~~~~~~~~~~~~~~~~~~

- Each unit is an emitter window (EmWind) of the flattened layout, named by the
  label of its emitter net (E0 to E7, ER). Its path runs from the Metal2 above
  the window, where the kit's PCell has its E pin, to the Metal1 over the
  contacts of its resistor's head, and QR's to both heads of its first pair.
- QR's middle EM is measured between the middle heads of its two pairs.
- The return runs from every far head over the ground metal below Metal5 to the
  tap. The tap is where that metal meets the lower ground sheet, the 64 Via4
  cuts of the star point at x = 30.275 um, which is also where the GND pin and
  the root of Magic's GND lie. The check fails unless the return meets Metal5 at
  exactly one place. A drop beyond the tap, in the sheet and the gain stage's
  ground, is common to QR and every output and does not move the ratio.
- Sheet and cut resistances come from the kit's Magic extraction rules (the
  extract section, ngspice style). The typical variant gives 0.110 ohm/sq for
  Metal1, 0.088 ohm/sq for Metal2 to Metal5, 9 ohm a cut for Via1 to Via4 and
  2.2 ohm for TopVia1, and the high variant 0.135, 0.103, 20 and 4.0. KLayout's
  RNetExtractor counts squares on the drawn polygons, and every cut is a
  resistor of its own. The copy takes the typical values at every corner.
- The network ends on the Metal1 over the head contacts, so the copy sets
  postsim=0 on the array's twelve rppd lines, and the kit's model gives each
  head its contact (rqrc/w, 2.25 ohm at w = 2 um), as in the schematic. Magic
  brings the contact as wiring instead, 15 ohm a poly contact over the six cuts
  that fit the 1.86 um contact bar, or 2.50 ohm a head.
- Magic's resistors of e0 to e7, ER and EM go (33 of them), and the far heads
  leave Magic's GND for the return network. The rest of GND stays as extracted
  for every other device. The bypass caps XCE and the wiring capacitance of the
  emitter nets are joined to the unit's emitter node without resistance. They
  carry no current at DC, so the copy serves the dc bench only.

Magic's 6.81 ohm from an output's emitter to its resistor's head is made of the
head's contact (2.50 ohm), the head's Via1, Via2 and Via3 stack of 8 cuts a level
(3 x 9 / 8 = 3.38 ohm), the Metal4 strap (about 0.24 ohm) and the TopVia1 and
Via4 cuts between the TopMetal1 label and Metal4 (2.2 / 9 + 9 / 25 = 0.60 ohm),
6.72 ohm by hand. The drawn current runs through the emitter's Via2 and Via3
(21 and 25 cuts, 0.79 ohm) instead of the TopVia1 and Via4 cuts. QR has no
bypass island, so its emitter reaches Metal4 through 24 Via2 and only 9 Via3
cuts (1.38 ohm), and all of that lies below its label ER.

Paths and drops at 1 mA a unit
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The KLayout figures come from ``make emitter-return`` on commit 93a0f62. Magic's
come from ``$PYTHON_EXE study/extracted/magic_drops.py
build/extracted/stage_bias_own.spice build/emitter_return/nodes.txt`` on the
extracted netlist of the same commit, which solves Magic's own resistors of each
path with the same currents and nothing else on GND. Magic's figures hold its
2.50 ohm contact at every head (1.25 ohm at each of QR's paired heads), the
KLayout figures hold none. The hand column is npn_array's return drop along the
Metal2 and Metal3 bus at the high corner (Output array, section Emitter
return). In the return drop every output's far head carries 1 mA and each of
QR's two 0.5 mA. QR's path is the sum over ER and EM.

.. list-table:: Emitter paths and return drops, typical unless marked
   :header-rows: 1
   :widths: 8 12 12 12 12 12 12

   * - Unit
     - Path, KLayout (ohm)
     - Path, Magic (ohm)
     - Return, KLayout (mV)
     - Return, Magic (mV)
     - Return, KLayout, high (mV)
     - Return, hand, high (mV)
   * - QR
     - 5.641 (ER 5.201, EM 0.440)
     - 8.177 (ER 5.076, EM 3.101)
     - 5.383
     - 6.668
     - 10.651
     - 0.975
   * - Q0
     - 4.459
     - 6.812
     - 4.548
     - 7.018
     - 9.279
     - 0.780
   * - Q1
     - 4.459
     - 6.812
     - 4.358
     - 6.818
     - 9.070
     - 0.557
   * - Q2
     - 4.459
     - 6.812
     - 4.114
     - 6.560
     - 8.825
     - 0.223
   * - Q3
     - 4.459
     - 6.812
     - 4.161
     - 6.609
     - 8.879
     - 0.278
   * - Q4
     - 4.459
     - 6.812
     - 4.772
     - 7.252
     - 9.543
     - 1.035
   * - Q5
     - 4.459
     - 6.812
     - 5.066
     - 7.559
     - 9.885
     - 1.370
   * - Q6
     - 4.459
     - 6.812
     - 5.262
     - 7.764
     - 10.116
     - 1.592
   * - Q7
     - 4.459
     - 6.812
     - 5.368
     - 7.884
     - 10.245
     - 1.704

- Against Magic. With Magic's 2.50 mV of far contact taken out, the outputs'
  return drops agree with KLayout's within 0.054 mV, and QR's (less 1.25 mV)
  within 0.035 mV. An output's path is 2.35 ohm lower in KLayout, the contact
  less about the 0.19 ohm that the emitter's own stack adds over the TopVia1 and
  Via4 cuts. QR's ER path is 0.13 ohm higher in KLayout despite the 1.25 ohm of
  contact that Magic holds, because Magic leaves out QR's 1.38 ohm below ER. EM
  is 0.60 ohm in Magic without its four contacts and 0.44 ohm in KLayout.
- Against the hand table. The hand counts the bus alone, so each drop is taken
  against Q2's. The outputs then agree within 0.104 mV, Q7 at 1.420 mV against
  1.481 mV. The 8.60 mV common to the outputs is mostly the star's Via3 and Via4
  with all 9 mA (2 x 20 / 64 x 9 mA = 5.63 mV) and each far head's 8 Via1 cuts
  (20 / 8 x 1 mA = 2.50 mV). QR sits 1.825 mV above Q2 against the hand's
  0.752 mV. Its far heads drop through 6 Via1 cuts on one pad with both
  segments' 1 mA (20 / 6 = 3.33 mV, 0.83 mV over an output's) and a Metal2 drop
  of 2.9 squares past EM (0.30 mV, 0.17 mV over an output's), 1.0 mV by hand.

The ratio follows from QR's whole drop against the outputs' mean, over QR's
r plus its 200 ohm (251 ohm, Output array, section Emitter return). At the typical corner QR
sits at 5.641 + 5.383 = 11.024 mV and the outputs at 9.165 mV on average, so the
drawn wiring adds (11.024 - 9.165) mV / 251 ohm / 1 mA = +0.74 points to the
schematic's +0.361 % (section Extracted against schematic), +1.10 % by hand at
tt, 27 C, 3.3 V. In Magic's figures
the contacts cancel (5.0 ohm under QR and under each output), and QR's 14.845 mV
against the outputs' 13.995 mV gives +0.34 points, +0.70 % against the
extracted run's +0.684 %. The copy should therefore read about 0.40 points
above the extracted netlist.

Copy against extracted
~~~~~~~~~~~~~~~~~~~~~~

The figures come from ``make emitter-return`` on commit 93a0f62 (12 min 15 s
with -j 2 while the unit tests ran beside it, both dc runs made by the target,
since this worktree held no sign-off run). Each corner's range covers -40, 27 and
125 C at 3.0, 3.3 and 3.6 V. At tt, 27 C, 3.3 V the copy reads a ratio of
+1.1291 % against the extracted +0.6837 %, +0.445 points against the 0.40 points
by hand above, and 8.0654 mA against 8.0300 mA of output current, +0.44 % as
the ratio's shift gives.

.. list-table:: ratio_all and iout on the copy and on the extracted netlist
   :header-rows: 1
   :widths: 10 20 20 20 20

   * - Corner
     - Ratio, copy (%)
     - Ratio, extracted (%)
     - iout, copy (mA)
     - iout, extracted (mA)
   * - tt
     - +1.0869 to +1.2148
     - +0.6603 to +0.7586
     - 8.0373 to 8.0857
     - 8.0027 to 8.0516
   * - ss_wcs
     - +0.7954 to +0.9269
     - +0.4149 to +0.5153
     - 7.9655 to 8.0502
     - 7.9359 to 8.0198
   * - ff_bcs
     - +1.4461 to +1.5643
     - +0.9687 to +1.0555
     - 8.0827 to 8.1245
     - 8.0423 to 8.0863
   * - ss_bcs
     - +1.0422 to +1.1776
     - +0.5664 to +0.6692
     - 8.0280 to 8.0780
     - 7.9888 to 8.0400
   * - ff_wcs
     - +1.0771 to +1.2182
     - +0.6959 to +0.8064
     - 8.0365 to 8.0876
     - 8.0064 to 8.0571
   * - sf_wcs
     - +1.2212 to +1.3324
     - +0.8034 to +0.8880
     - 8.0519 to 8.0998
     - 8.0175 to 8.0664
   * - fs_bcs
     - +0.9458 to +1.0883
     - +0.5134 to +0.6210
     - 8.0150 to 8.0701
     - 7.9809 to 8.0356

Every figure of the three rows holds its limits on the copy: ratio_typ +1.1291 %
against -3 to 3 %, ratio_all +0.7954 % (ss_wcs, 125 C, 3.6 V) to +1.5643 %
(ff_bcs, -40 C, 3.0 V) against the same, and iout 7.9655 mA (ss_wcs, 125 C,
3.0 V) to 8.1245 mA (ff_bcs, 125 C, 3.6 V) against 7.2 to 8.8 mA. The copy moves
the ratio by +0.38 to +0.51 points at every condition. It takes the typical
wiring at every corner, and at the high corner's wiring the drawn paths put QR
3.254 mV above the outputs' mean instead of 1.858 mV, which by the same hand
calculation would add another 0.56 points. The mismatch rows were not run on the
copy.

In the extraction of commit 93a0f62 every head of the array carries Magic's
contact, the emitter heads included, so the reading of ratio_typ in section
Extracted against schematic, that the emitter heads lose theirs, does not
describe this extraction. What moves the ratio here is the stack below each
label and QR's weaker far end.

Results over corners
--------------------

The tables of this section come from ``make char-stage_bias`` on the schematic
of commit c4216a3, run on 2026-12-20 (ngspice 45, one thread a run, reltol 1e-4,
rshunt 1e12). It runs ``signoff sim signoff/ankerbias.toml BENCH --schematic``
for dc, supply, pd, open, feed, loop and startup over the seven corners of the
specification at the temperatures and supplies of each row and the 40 fixed-seed
samples at tt, pdstep at every corner, -40/27/125 C and 3.0/3.6 V, and loopstep at
tt, 27 C, 3.3 V. Every row was met on that schematic. The sign-off run of make test
now runs the rows on the extracted netlist (section Extracted against schematic,
which also gives the schematic of the layout's commit).

.. list-table:: Worst figure of each row on the schematic
   :header-rows: 1
   :widths: 14 16 18 28

   * - Row
     - Limit
     - Worst figure
     - Where
   * - iout
     - 7.2 to 8.8 mA
     - 7.9156 and 8.0533 mA
     - ss_wcs, 125 C, 3.0 V and ff_bcs, 125 C, 3.6 V
   * - ratio_typ
     - -3 to 3 %
     - +0.30965 %
     - tt
   * - ratio_mc
     - -8 to 8 %
     - -5.89 to +6.37 %
     - tt, mean +0.24 %, sigma 2.04 %, 40 samples
   * - bias_share
     - at most 15 %
     - 14.782 %
     - fs_bcs, 125 C, 3.6 V
   * - vce_max
     - at most 1.6 V
     - 1.5 V
     - the array at every condition, QR at most 1.4651 V (ss_wcs, 125 C, 3.6 V), both against GND
   * - supply
     - -2 to 2 %
     - +0.9651 %
     - ss_wcs, 125 C
   * - power_down
     - at most 5 uA
     - 0.024675 uA
     - ff_bcs, 125 C, 3.6 V
   * - zfeed
     - at least 100 ohm
     - 272.41 ohm
     - ff_bcs, -40 C
   * - loop_pm
     - at least 45 degrees
     - 62.44 degrees
     - ff_bcs, -40 C, 3.6 V
   * - startup (stretch)
     - at most 1 us
     - 0.4583 us
     - ss_wcs, 125 C
   * - zin_b_positive (project, stretch)
     - at least 0 ohm
     - 6.348 ohm (attempt D, make signoff on 526e3fc)
     - sf_wcs, -40 C, near 100 GHz
   * - vce_max_vcc_off (project, stretch for now)
     - at most 1.6 V
     - 1.4936 V
     - QR at ss_wcs, 125 C, 3.0 V
   * - ratio_all (stretch)
     - -3 to 3 %
     - +0.097 to +0.626 %
     - ss_wcs, 125 C, 3.6 V and ff_bcs, -40 C, 3.0 V
   * - iout_mc (project, stretch)
     - 7.2 to 8.8 mA
     - 7.42 to 8.55 mA
     - tt, mean 7.989 mA, sigma 0.188 mA, 40 samples
   * - iref_open (stretch)
     - at most 5 uA
     - 0.00077 uA
     - 125 C

Without the emitter resistors (make char-stage_bias on the schematic of commit
1a365d2) ratio_mc missed at -23.25 to +29.33 %, iout_mc at 6.07 to 10.38 mA and
ratio_all at 18 of 63 conditions, and the loop kept 65.94 degrees.

The ratio error over temperature at 3.3 V:

.. image:: stage_bias_ratio.svg

doc/stage_bias_ratio.svg is drawn by doc/plot_ratio.py from
build/char/stage_bias_dc.txt.

.. list-table:: ratio_dev_pct (%) and v(QC) (V) at VDD 3.3 V
   :header-rows: 1
   :widths: 10 9 9 9 9 9 9

   * - Corner
     - -40 C
     - 27 C
     - 125 C
     - QC, -40 C
     - QC, 27 C
     - QC, 125 C
   * - tt
     - 0.36189
     - 0.30965
     - 0.31689
     - 1.3975
     - 1.4099
     - 1.4075
   * - ss_wcs
     - 0.15303
     - 0.10431
     - 0.10119
     - 1.4494
     - 1.4636
     - 1.4637
   * - ff_bcs
     - 0.62115
     - 0.57029
     - 0.59587
     - 1.3467
     - 1.3574
     - 1.3525
   * - ss_bcs
     - 0.21926
     - 0.16442
     - 0.17745
     - 1.4465
     - 1.4597
     - 1.4577
   * - ff_wcs
     - 0.45372
     - 0.39617
     - 0.39055
     - 1.3494
     - 1.3611
     - 1.3582
   * - sf_wcs
     - 0.50483
     - 0.45701
     - 0.47287
     - 1.3559
     - 1.3676
     - 1.3639
   * - fs_bcs
     - 0.21193
     - 0.15829
     - 0.15849
     - 1.4394
     - 1.4526
     - 1.4516

The ratio follows QR's collector voltage at about -4.4 % a volt, as the hand
calculation gives, a fifth of the slope without the emitter resistors. The
corners with a fast PMOS (ff and sf) still put QR near 1.36 V and the ratio
highest, +0.4 to +0.6 %, and those with a slow PMOS near 1.45 V and +0.1 to +0.2 %,
but the whole spread is 0.53 points against the stretch row's 6. v(QC) is read
against GND and includes QR's emitter at about 0.2 V.

Headroom
~~~~~~~~

bench/headroom.sp reads drain-source voltage and vdsat from the model's operating
point. Over its 63 conditions (every corner, -40/27/125 C, 3.0/3.3/3.6 V, on the
schematic of c4216a3) XPB keeps at least 0.216 V over its vdsat (0.850 V across
it at ss_wcs, 125 C, 3.0 V, where vdsat is 0.634 V) and 0.282 V at ss_wcs, -40 C,
3.0 V. The emitter resistors took 0.267 V of it at that condition, their 0.2 V
drop and MH's body effect on top. XMC gains the same and keeps at least 0.260 V over its vdsat
(ss_bcs, 125 C, 3.6 V). Over the dc bench's 63 conditions v(CR) lies between
1.8541 and 2.2490 V, and the IREF pin reaches 1.4084 V at most (ss_wcs, 125 C,
3.0 V).

Collector supply off
~~~~~~~~~~~~~~~~~~~~

With C at 0 V, VDD on, PD low and IREF on, the array's base-collector junctions
clamp B, and RF draws 346 to 552 uA from MB (ff_wcs, 125 C, 3.6 V at most). That
is about five times the 98.3 uA without the emitter resistors, because MB now
sits 0.2 V higher above the clamp. CR rises by up to 0.619 V to carry it
(sf_wcs, 125 C, 3.6 V), and the cascode holds QR's collector within 31.6 mV of
its value with C at 1.5 V. v(QC) stays between 1.3585 and 1.4936 V against GND
over every corner, -40/27/125 C and 3.0/3.3/3.6 V, against 1.6 V. The row
vce_max_vcc_off is met on the schematic. It stays a stretch row, because the
locked pending list has no row for it, so as a binding row it could not be listed
as open for want of the layout. It turns binding with the layout, in the change
that first meets it on the extracted netlist.

Power-down and IREF open
~~~~~~~~~~~~~~~~~~~~~~~~

With PD at 3.0 V, ipd_ua lies between 0.0028 and 0.0247 uA at 125 C (all corners,
3.0/3.3/3.6 V), mostly leakage into VDD. The IREF pin sits at the rail, v(CR)
below 1.5 uV and v(MB) below 0.7 uV. With the IREF pin open the output draws at
most 0.00077 uA (125 C), with v(CR) below 2.2 mV and v(MB) below 43 uV.
Without XLK a first run of the open bench put v(CR) at 1.37 V, v(MB) at 0.55 V and
the output at 0.21 uA at ss_wcs, 27 C, 3.0 V.

Power-down edges
~~~~~~~~~~~~~~~~

Over the 42 runs of pdstep (every corner, -40/27/125 C, 3.0/3.6 V, 10 ns edges,
make char-stage_bias on the schematic of commit c4216a3), v(QC) peaks at
1.5001 V against GND after PD falls (ss_wcs, 125 C, 3.6 V), 35 mV above its DC
value there, with QR's emitter near 0.2 V. Neither edge lifts the output above its
running current by more than 0.09 % (8.0181 mA against 8.0115 mA at ss_bcs,
-40 C, 3.6 V). The schematic of
commit 68ae88c gave 1.90 V and a 79 mA pulse at tt, 27 C, 3.3 V in the same deck,
and the design review's own decks gave up to 2.08 V with 0.24 mA in QR.

Reference loop
~~~~~~~~~~~~~~

The loop bench at every corner, -40/27/125 C and 3.0/3.6 V (make char-stage_bias
on the schematic of commit c4216a3):

.. list-table::
   :header-rows: 1
   :widths: 12 18 18 18

   * - Corner
     - Phase margin (degrees)
     - Crossover (MHz)
     - Loop gain at 1 kHz (dB)
   * - tt
     - 62.57 to 65.77
     - 27.5 to 29.2
     - 42.7 to 56.5
   * - ss_wcs
     - 62.90 to 69.71
     - 25.1 to 27.2
     - 32.6 to 54.3
   * - ff_bcs
     - 62.44 to 64.35
     - 31.8 to 32.8
     - 49.0 to 58.1
   * - ss_bcs
     - 62.62 to 65.01
     - 27.8 to 28.7
     - 44.3 to 57.7
   * - ff_wcs
     - 62.78 to 67.80
     - 28.6 to 30.7
     - 40.0 to 55.1
   * - sf_wcs
     - 63.04 to 64.89
     - 25.7 to 27.1
     - 44.4 to 56.6
   * - fs_bcs
     - 62.60 to 67.71
     - 29.8 to 31.5
     - 40.0 to 56.2

The least margin is 62.44 degrees at ff_bcs, -40 C, 3.6 V, and every corner has
its least at -40 C and 3.6 V. The emitter resistors cut QR's transconductance
from about 37 mS to 1 / (r + RE) = 4.0 mS, so the loop gain at 1 kHz fell by
10 to 20 dB (65.94 to 75.61 degrees at 22 to 30 MHz on the schematic of commit
1a365d2, before them). The crossover stays near 25 to 33 MHz, because above CR's
pole the Miller loop around QR sets the gain through RR and XCC, whatever QR's
transconductance. XCC's right-half-plane zero, QR's transconductance over XCC,
falls from near 10 GHz to near 1 GHz, still 30 times the crossover. The same bench
on the uncompensated netlist of commit ad5ca4b gave 20.28 to 27.83 degrees at 360
to 436 MHz.

.. image:: stage_bias_loop.svg

doc/stage_bias_loop.svg is drawn by doc/plot_loop.py from the loop gains that
the loop test of tests/run.tcl writes at tt, 27 C, 3.3 V, with and without XCC.

QR heats with its own collector-emitter voltage, and the loop feels it below
about 10 MHz. CR moves QR's collector a little through XMC, QR's temperature
follows its dissipation, and its current follows its temperature. This is the
step in the gain between 1 and 10 MHz. Before the emitter resistors, at ff_bcs,
125 C, 3.6 V, where XMC ran 0.03 V above its saturation voltage, the path
outweighed the loop below about 50 kHz, and the loop gain there turned negative
(about -4000) with an open-loop pole in the right half-plane. With them XMC keeps
at least 0.26 V over vdsat, and the loop gain at 1 kHz is positive at all 42
conditions (from +42.8 at ss_wcs, 125 C, 3.0 V up to +677 at ff_bcs, 125 C,
3.6 V). The bench still reads no sign at low frequency, and the margin is taken
with the phase brought into -180 to 180 degrees.

Second method
~~~~~~~~~~~~~

A step of IREF does not show the loop. IREF reaches CR through the PMOS mirror,
whose gate PG is a pole near 2.7 MHz (1.38 pF against XPA's 23 uS at tt, 27 C),
and the loop's response is over before that pole lets the step through. With
IREF raised by 5 % at tt, 27 C, 3.3 V, the output rises with no overshoot
(iref_step_overshoot_pct = 0) with and without XCC, and the second-order loop of
each margin predicts less than its own overshoot after that filter.

A step of current into BIAS reaches MB through RF, inside the loop, and shows
the loop directly. The loopstep bench steps 1 uA into BIAS and writes v(CR). The
test stage_bias.loop_* of tests/run.tcl reads the ringing (the period and the
ratio of one extreme to the next of the same sign) and compares it with the
second-order loop of the same margin and crossover from the loop bench, both at
tt, 27 C, 3.3 V. One run of the test (make unit on commit c4216a3) gave:

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20

   * - Figure
     - Without XCC
     - With XCC
     - Tolerance of the test
   * - Margin and crossover, loop bench
     - 25.02 degrees, 206.7 MHz
     - 63.41 degrees, 29.11 MHz
     -
   * - Ringing, second order
     - 211.7 MHz, 0.239 a period
     - 5.95 % overshoot
     -
   * - Ringing at CR, transient
     - 204.1 MHz, 0.213 a period
     - 4.40 % overshoot
     - 10 % on frequency, 0.08 on decay, 5 points on overshoot

The uncompensated loop rings as its margin predicts. A margin read with the wrong
sense would be negative, and the second-order prediction then has no damping, so
the test fails. The compensated response overshoots by 4.40 % against the 5.95 %
that 63 degrees predicts. Before the emitter resistors (commit 1a365d2) the same
test gave 22.52 degrees at 387.3 MHz without XCC and 69.63 degrees with it, and
the degeneration moved the uncompensated loop's crossover down to 207 MHz with
QR's transconductance.

Base feed
~~~~~~~~~

The feed bench at every corner and -40/27/125 C (make char-stage_bias on the
schematic of commit c4216a3):

.. list-table::
   :header-rows: 1
   :widths: 12 22 22

   * - Corner
     - zfeed_ohm, -40/27/125 C
     - rin_b_min_ohm, -40/27/125 C
   * - tt
     - 298.47, 298.78, 300.92
     - 8.543, 9.091, 9.918
   * - ss_wcs
     - 324.51, 325.07, 327.75
     - 9.627, 10.258, 11.185
   * - ff_bcs
     - 272.41, 272.46, 274.07
     - 7.366, 7.903, 8.701
   * - ss_bcs
     - 272.41, 272.47, 274.07
     - 7.571, 8.085, 8.856
   * - ff_wcs
     - 324.51, 325.06, 327.74
     - 9.509, 10.150, 11.088
   * - sf_wcs
     - 324.50, 325.06, 327.74
     - 6.949, 7.534, 8.367
   * - fs_bcs
     - 272.42, 272.47, 274.08
     - 9.945, 10.514, 11.387

zfeed follows the rppd sheet resistance of the res corner (234, 260 and 286 ohm
per square) and stays above 272 ohm against the 100 ohm row. The least real part
at B lies near 100 GHz, where the array's own base resistance is left, and is
positive everywhere. The emitter bypass lowers it from 8.88 to 6.95 ohm at
sf_wcs, -40 C, and below a few GHz the feed's 300 ohm outweighs the negative
resistance that the bypass brings (doc/mismatch_study.rst).

The table holds the 16 x 16 um bypass of attempt B. With the two 7 x 14 um halves
of attempt D, the sign-off run of make signoff on commit 526e3fc reads
rin_b_min_ohm from 6.348 ohm (sf_wcs, -40 C) to 11.071 ohm over the 21 conditions,
and zfeed and every other row on the schematic repeat the figures above to the
fourth digit but loop_pm's greatest, 69.73 degrees against 69.71. On cap_rfcmim
with the drawn stacks, plates and buses the least falls to 5.29 ohm near 40 GHz
(doc/mismatch_study.rst).

The hand value at tt, 27 C takes RF and its own capacitance from the kit's rppd
model. RF is 260 ohm per square over 2.045 / 2.006 um (the model widens the
drawn 2 um by 6 nm) plus 17.5 ohm at each head, 300.05 ohm. Each end carries
90 aF/um2 over half the body and head area (2.905 um2) and 25 aF/um over half
the perimeter (4.905 um), 0.384 fF. The MB end is shorted by XCD (0.98 ohm at
80 GHz), so the BIAS end's 0.384 fF shunts RF alone. With omega R C = 0.0579 at
80 GHz, Z = R / (1 + j omega R C) = 299.55 - 17.35j ohm. The bench gives
298.78 ohm with 298.33 - 16.30j (-0.26 % and -6 %).
stage_bias.feed_zfeed and stage_bias.feed_reactance hold these to 1 % and 15 %,
so a factor of 2 in the capacitance fails the second.

Feed hand check
~~~~~~~~~~~~~~~

bench/feed_hand.tcl compares the feed with the base input impedances of the
reference design's three stages (High Power Millimeter-Wave Signal Generation in
Advanced SiGe and CMOS Process, chapter 2, section 2.3.1 "Single-Ended PA"),
written in tests/cases/reference_base_impedances.txt. The share is the part of the
base drive current that the feed takes when it sits in parallel with the base,
the feed taken as a resistance of the given magnitude. The script uses the least
zfeed of a values.csv, here 272.41 ohm at ff_bcs, -40 C from make char-stage_bias
on the schematic of commit c4216a3, and printed:

=====  ==========  ============  ==========  ====================  ================  ======================
Stage  Zb (ohm)    \|Zb\| (ohm)  300/\|Zb\|  Share at 300 ohm (%)  zfeed_min/\|Zb\|  Share at zfeed_min (%)
=====  ==========  ============  ==========  ====================  ================  ======================
Q1     10.5-10.1j  14.569        20.59       4.69                  18.70             5.15
Q2     7-3.3j      7.739         38.77       2.52                  35.20             2.77
Q3     4.5-1j      4.610         65.08       1.51                  59.09             1.66
=====  ==========  ============  ==========  ====================  ================  ======================

The least ratio with 300 ohm is 20.59 at Q1, which has the greatest \|Zb\| (14.569 ohm).
The least ratio with zfeed_min is 18.70 at Q1, which has the greatest \|Zb\| (14.569 ohm).

At its least, the feed takes 5.15 % of the drive of a base like the reference's
first stage, against 4.69 % for the reference's own 300 ohm. make test runs the
same script on the values of its sign-off run (make feed-hand).

Start-up
~~~~~~~~

The startup bench at every corner and -40/125 C (make char-stage_bias on the
schematic of commit c4216a3):

.. list-table::
   :header-rows: 1
   :widths: 12 16 16 22

   * - Corner
     - t_settle_us, -40 C
     - t_settle_us, 125 C
     - qc_max_ramp_v, -40/125 C
   * - tt
     - 0.356
     - 0.450
     - 1.4224, 1.4404
   * - ss_wcs
     - 0.362
     - 0.458
     - 1.4733, 1.4968
   * - ff_bcs
     - 0.352
     - 0.446
     - 1.3724, 1.3842
   * - ss_bcs
     - 0.360
     - 0.455
     - 1.4667, 1.4836
   * - ff_wcs
     - 0.354
     - 0.449
     - 1.3789, 1.3971
   * - sf_wcs
     - 0.358
     - 0.453
     - 1.3800, 1.3949
   * - fs_bcs
     - 0.355
     - 0.449
     - 1.4653, 1.4867

Every start-up settles within 0.458 us against the stretch row's 1 us, as before
the emitter resistors (0.353 to 0.458 us on the schematic of commit 1a365d2).
With the 0.1 us VDD ramp QR's collector stays within 1.4968 V against GND, and
the output never rises more than 0.0001 % above its final value. The netlist
without XCC gave 0.351 to 0.453 us in the same deck, so the compensation costs at
most 0.005 us.

The start-up is set by the PMOS gate PG, not by the loop. At tt, 27 C, PG carries
1.38 pF (XPB's 1.343 pF, XPA's 13 fF and the rest) and is discharged by XNB's
10 uA. PG must first fall by \|Vth\| = 0.69 V before XPB conducts, which takes
1.38 pF x 0.69 V / 10 uA = 95 ns. From there the square-law diode XPA takes the
current, and its overdrive x follows C dx/dt = I (1 - (x / x0)^2), so the output
current goes as tanh^2(t / tau) with tau = C x0 / I = 1.38 pF x 0.794 V / 10 uA =
110 ns. It is within 2 % after tau atanh(sqrt(0.98)) = 2.64 tau = 290 ns, so the
hand value is 0.386 us. The bench gives 0.393 us at tt, 27 C (+1.8 %), and
stage_bias.startup_settle holds it to 10 %.

Mismatch
~~~~~~~~

The 40 samples at tt, 27 C and 3.3 V (fixed seeds 1 to 40) give, from
bench/sample_stats.awk over the run logs of make char-stage_bias on the schematic
of commit c4216a3:

.. list-table::
   :header-rows: 1
   :widths: 14 10 10 12 12

   * - Figure
     - Mean
     - Sigma
     - Mean - 3 sigma
     - Mean + 3 sigma
   * - ratio_dev_pct
     - 0.24134
     - 2.0443
     - -5.8917
     - 6.3744
   * - iout_ma
     - 7.9889
     - 0.18849
     - 7.4235
     - 8.5544
   * - iqr_ma
     - 0.99617
     - 0.0082307
     - 0.97148
     - 1.0209
   * - bias_pct
     - 14.341
     - 0.28819
     - 13.476
     - 15.205
   * - v(QC) (V)
     - 1.4092
     - 0.0066417
     - 1.3892
     - 1.4291

The 200 ohm under every unit divides the kit's npn13G2 area mismatch by
(r + RE) / r, about 4.9, and the ratio's sigma falls from 8.76 % (40 samples on the
schematic of commit 1a365d2, without the resistors) to 2.04 %, with the
rppd's own 1.5 % mismatch in it. doc/mismatch_study.rst gives the attempts, the
sigma check against the plan's formula over 300 samples, and the choice. ratio_mc
and iout_mc are met on the schematic.

The MOS chain alone (iqr_ma) stays within -2.48 and +2.48 % of its mean at
3 sigma, inside the 3 % that design review finding 10 gives it. The cascode stack
moves QR's collector by 6.6 mV at one sigma, about 0.03 % of ratio now. bias_pct
reaches 15.006 % in one sample, and its mean plus 3 sigma is 15.21 %. No row holds
the bias share under mismatch, since bias_share is judged at the corners. The
schematic writes the MOS mirrors with m, and each such instance draws one
mismatch for all its units, so the MOS figures are an estimate until the
extracted netlist gives every finger its own.

Faults
------

The sign-off run plants each fault of the plan in a copy of the project with a
patch from tests/faults/ and wants the named check to fail on it. The block
carries five entries besides the test cells' dummy_removed and ring_segment.

.. list-table:: Faults on the block, signoff's faults check in the run of 0bb65b8
   :header-rows: 1
   :widths: 20 30 18 32

   * - Entry
     - Planted
     - Caught by
     - Reading on the faulty copy
   * - npn_mirror_1to6
     - the output array drawn with six units, the schematic at eight
     - make layout-iout, iout 7.2 to 8.8 mA
     - 6.016 to 6.076 mA at tt over -40, 27 and 125 C and 3.0 to 3.6 V, against
       6/8 of 8.030 mA, 6.02 mA, by hand
   * - feed_short_zfeed
     - Metal1 0.8 um wide across RF from its BIAS head to its MB head
     - make layout-zfeed, zfeed at least 100 ohm
     - 2.018 ohm at -40, 27 and 125 C, against 1.94 ohm by hand
   * - feed_short_lvs
     - the same patch
     - lvs:stage_bias
     - BIAS holds MB's devices, and MB is left unmatched
   * - dummy_removed_block
     - one dummy of the chain's NMOS block erased with its outer source strip
     - lvs:stage_bias
     - XNDA is W = 14 um in the layout against 16 um in the schematic
   * - ring_segment_block
     - every ntap ring drawn without its top side
     - make ring-check, the line of stage_bias
     - no closed ntap ring left, all 135 PMOS gates outside one

The block's netlist with R and C comes from signoff extract, and both signoff
extract and the spec check refuse a netlist that no longer matches the
schematic ("is not an extraction of this cell"). A layout fault therefore cannot
reach a spec row there. signoff sim still extracts such a layout with R and C,
so make layout-iout and make layout-zfeed run the dc and feed benches through
signoff sim on stage_bias_nodiode (the decks are bench/dc.sp and bench/feed.sp
with the cell's name changed, build/bench/), rerun the decks with the thermal
nodesets given back (bench/open_own.tcl --dc or --feed) and hold iout_ma and
zfeed_ohm to the rows' limits. A nodeset on a unit that the faulty layout does not
hold is left out with a note. The two entries name these targets as their
commands, and signoff/pending keeps a row whose reason starts with 'tool:' for
each, since the catch is not spec:iout or spec:zfeed as the plan asks. On the
intact layout the same targets read 8.003 to 8.052 mA and at least 299.57 ohm.

With RF shorted, BIAS sits on RF's MB head and the feed reads MB (section MB at
80 GHz): 1.244 ohm of the stack at the head, 0.040 ohm of XCD's lead and about
0.40 ohm of the short itself (3.6 squares of Metal1 at 0.11 ohm), in series with
XCD's -j0.973 ohm, so 1.68 - j0.97 ohm and 1.94 ohm on R and C. The extraction has
no inductance, and with the lead's 3.61 pH the hand value is 1.88 ohm. The faulty
copy reads 2.018 ohm, 4 % above the hand value on R and C.

Not run
-------

- The ratio rows judge the extraction's emitter paths, which leave out the stack
  from each emitter to its label. make emitter-return stands in at every
  condition of iout, ratio_typ and ratio_all (section Emitter return), but
  ratio_mc was not run on its copy, and the copy takes the typical wiring at
  every corner.
- No transient runs with mismatch. The loop's margin and the start-up have no
  mismatch samples, and the second method ran at tt, 27 C, 3.3 V only.
- The loop bench reads one break at MH's gate. The margin of the Miller loop
  around QR (CR to BR through XCC) was not read on its own, and no gain margin is
  printed.
- The VDD ramp of the startup bench is 0.1 us only. The design review's 10 us
  ramp was run by hand.
- The state with VDD off and C at 1.5 V has no committed bench. The design review
  ran it by hand at 125 C (0.73 nA).
- The bench's IREF is ideal in dc, supply, open, feed, loop and loopstep. Only pd,
  pdstep and startup model the reference's compliance.
- signoff renames the thermal nodesets of the benches for the extracted netlist
  (signoff/pending, own:spec:iref_open_nodeset), so on it the dc and supply
  benches start without them, and the open bench's row is read by make open-own.
  The dc bench's operating points converged, some only by ngspice's transient
  fallback, as the sign-off run notes.
- pdstep and loopstep ran on the schematic only (make char-stage_bias), not on
  the extracted netlist.
- The gain stage's route from BIAS to B is not drawn; its capacitance on B is
  estimated by hand (section B, C and BIAS).
- XCD's and XCC's own series inductance is not modelled (cap_cmim has none), and
  MB's impedance at 80 GHz is a hand value from the drawn lead.

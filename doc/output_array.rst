Output array
============

The output array of the stage bias cell is the gain stage's own transistor: eight
npn13G2 units (Nx=1) that carry 8.0 mA between them, and the reference unit QR
that sets their current. npn_array draws it with degeneration and bypass, and the
test cell npn_mirror_degen (cells/npn_mirror_degen.tcl, netlist/npn_mirror_degen.spice)
holds it alone, with every emitter brought out as a port so that its resistors and
caps can be measured on the extracted netlist. The emitter network is attempt D of
doc/mismatch_study.rst: 200 ohm of rppd under every unit and QR, and across each
output's resistor two cap_cmim halves of 7 x 14 um fed at their middle.

Floor plan
----------

.. image:: output_array.png

doc/output_array.png is drawn by doc/plot_layout.py (KLayout) from
build/gds/npn_mirror_degen.gds of commit a64583f. Orange is the TopMetal1 plates,
red the MIM, violet the Metal5 ground sheets, green Metal2, blue Metal1, brown the
rppd bodies and grey the TopMetal2 pads of B and C.

- The units stand on one line at a pitch of 8.65 um, QR at the left end. The pitch
  is set by the bypass: each unit's TopMetal1 plate is as wide as its MIM (7 um),
  and two plates of different emitters keep TopMetal1's 1.64 um apart (TM1.b).
  The kit's cap_rfcmim model holds from 7 um of width, so a narrower strip at the
  old 6.7 um pitch could not be judged on it.
- Under every output lies its 200 ohm segment (2 x 1.275 um), under QR four such
  segments, two in parallel twice in series. The emitter reaches its resistor on
  Metal4 and the far end returns on Metal2 to one return bus of Metal2 and Metal3.
- Each unit's emitter rises through a stack from Metal2 to TopMetal1 at the unit's
  centre. Its plate runs from there to one MIM half above the row and one below it,
  so the bypass current divides at the middle of the strip.
- The MIMs sit on two Metal5 ground sheets, one above the row and one below it.
  They meet through 2 um joins at both ends of the outputs, where they are also
  stitched to the ptap ring, and through six Metal5 stitches across the slot, one
  between each pair of neighbouring outputs and none at the column (section Upper
  ground sheet). Each sheet runs out to the cell's upper or lower edge, where the
  gain stage's ground can join it. The slot holds the B and C buses, so no ground
  plate lies along either bus.
- B and C rise to TopMetal2 pads in a column 14.7 um wide between Q3 and Q4, where
  the gain stage takes them. The C bus is widest at the column and narrows towards
  the ends. B's stack hangs below its bus into a notch of the lower sheet, because
  side by side with C's stack B coupled 1.23 fF to C, against 0.77 fF now.

The cell is 93.1 x 43.6 um, 4058 um2 (signoff's npn_mirror_degen.area_um2), against
1227 um2 for npn_mirror without degeneration. The ptap ring encloses 2338 um2, and
the MIM halves and sheets reach 14.2 um above it and 4.1 um below it. The plan
budgets 1600 um2 for the array with QR, the resistors and the ring and up to
1840 um2 for the bypass, 3440 um2 in all, so the array is 620 um2 over its share.

B and C
-------

The gain stage sees every femtofarad on B and C. Magic's extraction of the cell
(signoff extract, on commit 526e3fc before the stitches and on a64583f with
them) gives:

.. list-table:: Extracted capacitance of B and C
   :header-rows: 1
   :widths: 30 18 18 18

   * - 
     - npn_mirror_degen
     - without the stitches
     - npn_mirror
   * - B to GND
     - 10.69 fF
     - 10.09 fF
     - 11.56 fF
   * - C to GND
     - 18.27 fF
     - 16.46 fF
     - 17.50 fF
   * - B to the eight emitters
     - 6.82 fF
     - 7.06 fF
     - (emitters on GND)
   * - C to the eight emitters
     - 7.67 fF
     - 8.24 fF
     - (emitters on GND)
   * - B to C
     - 0.77 fF
     - 0.77 fF
     - 0.14 fF
   * - B in all
     - 18.31 fF
     - 17.96 fF
     - 
   * - C in all
     - 26.73 fF
     - 25.49 fF
     - 

The emitters are no longer GND, but the bypass holds them within a few ohms of
ground at 80 GHz, so what counts at the signal frequency is each bus in all.
The stitches raise B by 1.9 % and C by 4.8 % (the stitches may add at most 5 %).
Where a stitch crosses a bus it takes over some of the plates' coupling to it, so
the coupling to GND rises by more than the total. Most of the emitter coupling is
the TopMetal1 plates crossing the buses and the emitter stacks beside them. The
0.63 fF more from B to C than in npn_mirror is feedback that MSG pays for.

The resistance and inductance of the stacks, plates and buses come from
lib/rf_parasitics.py on the drawn shapes (make build/rf/npn_mirror_degen.txt, kit's
typical resistances, on the layout of commit 526e3fc):

.. list-table:: Series parasitics of the drawn array
   :header-rows: 1
   :widths: 34 12 12 30

   * - Piece
     - R (ohm)
     - L (pH)
     - Drawn as
   * - C and B stacks, Metal2 to TopMetal2
     - 0.746
     - 3.13
     - 81 Via2, Via3 and Via4 cuts, 16 TopVia1, 4 TopVia2
   * - Emitter stack, Metal2 to TopMetal1
     - 1.393
     - 1.11
     - 21 Via2, 25 Via3, 25 Via4, 9 TopVia1
   * - Plate to the upper half
     - 0.027
     - 3.28
     - TopMetal1, 7 x 10.6 um
   * - Plate to the lower half
     - 0.010
     - 0.65
     - TopMetal1, 7 x 3.8 um
   * - C bus, outer to inner piece
     - 0.634 to 0.147
     - 5.00 to 2.58
     - Metal2, 1.2, 2.2, 3.3 and 4.4 um wide
   * - B bus, one pitch
     - 0.761
     - 5.22
     - Metal2, 1 um wide

The inductances follow the partial self-inductance of a straight bar (Grover's
formula, as lib/rf_parasitics.py gives it). Against cap_rfcmim's own feed, which
the kit fits as 4.5 to 6.0 pH, the same rule reads 2.4 to 3 times lower on the
PCell's leads (four listed misses in tests/misses.txt), so the study also runs
every piece at two and three times the rule.

At 80 GHz
---------

tests/run.tcl (section The degenerated array, extracted) writes copies of the
extracted cell in which study/mismatch/strip_copy.tcl puts the pieces above in
series, each bypass half on the kit's cap_rfcmim and the upper halves on the
upper ground sheet's ladder (section Upper ground sheet), and bench/array_sp.sp
reads |h21| and MSG of the eight units at 1 mA each and 1.5 V. make test on the
tree of commit a64583f gave:

.. list-table:: The array at 80 GHz, tt, 27 C
   :header-rows: 1
   :widths: 50 14 14

   * - 
     - \|h21\|
     - MSG (dB)
   * - One schematic unit without degeneration (bench/unit_plain.sp)
     - 3.868
     - 12.45
   * - One schematic unit with the same stack, plate and halves, the halves
       grounded at their plates (bench/unit_gain_rf.sp)
     - 3.814
     - 12.27
   * - The extracted array with the pieces above, without Magic's wiring capacitance
     - 3.795
     - 12.26
   * - The extracted array with the pieces above and the wiring capacitance
     - 3.058
     - 12.06

The buses, stacks and sheets cost 0.5 % of |h21| and nothing of MSG, and the
degeneration with its bypass 0.19 dB of MSG. The wiring capacitance costs a fifth
of |h21| and 0.20 dB of MSG. Most of it loads B, which
the input match absorbs, so MSG falls far less than |h21|. The study compares the
attempts on the schematic, where none of this wiring is drawn.

Upper ground sheet
------------------

The lower halves sit on the lower sheet, which the gain stage's ground joins at
the array's lower edge. The upper halves sit on the upper sheet, and their
current must cross the slot that holds B and C to reach it. Through the joins at
the row's ends alone the eight upper halves share a few picohenries, which each
unit sees eight times in its upper half, and against the lower half of the same
unit that branch anti-resonates near 75 GHz, where |h21| dips (design review
finding 19). npn_array therefore draws six Metal5 stitches across the slot, one
between each pair of neighbouring outputs and none at the column, 3.05 um wide,
13.2 um long and 1.4 um clear of the emitter islands.

C sets the stitches' width. Each stitch crosses the C bus and adds about 0.2 fF
to C, nearly whatever its width. Scratch builds with stitches 5.25 to 2.65 um wide
gave C 26.93 to 26.74 fF against 25.49 fF without them, and 3.45 um gave
+5.0 %. Stitches necked to 2 or 3 um over the C bus gave 27.15 and 27.03 fF,
more than a plain 4.65 um stitch, because the plates above then see more of the
bus. At 3.05 um C rises by 4.8 % (section B and C).

lib/rf_parasitics.py measures the joins and stitches from sheet to sheet, and the
upper sheet at its middle height between the nodes where the upper halves, the
stitches and the joins meet it (make build/rf/npn_mirror_degen.txt on commit
a64583f, kit's typical resistances):

.. list-table:: The upper sheet's way to the lower one
   :header-rows: 1
   :widths: 40 12 12 30

   * - Piece
     - R (ohm)
     - L (pH)
     - Drawn as
   * - Join at each end of the outputs
     - 0.581
     - 7.71
     - Metal5, 2 x 13.2 um
   * - Stitch between two outputs
     - 0.381
     - 6.81
     - Metal5, 3.05 x 13.2 um
   * - Upper sheet from an output to the next stitch or join
     - 0.025 to 0.030
     - 0.62 to 0.77
     - Metal5, 15.2 um tall and 4.3 to 5.1 um long, very short for the rule
   * - Upper sheet across the column
     - 0.085
     - 4.02
     - Metal5, 15.2 um tall and 14.7 um long

study/mismatch/strip_copy.tcl writes these pieces into the study's copies as the
ladder they form: a node under each output, at each stitch and at each join, the
runs of sheet between them, and the stitches and joins from those nodes to the
lower sheet, which is the ground of the copy. With --no-stitches it leaves the
stitches out, and with --grounded-halves it puts every half on the ground as
before.

With every unit alike, the shared inductance Lc is the sum of L n^2 over the
pieces, divided by 8^2, where n is the number of units whose current a piece
carries. Without the stitches the sheet is a tree: each join and the run beside
it carry four units, the run between the first and second output three, and so
on, so Lc = 4.78 pH by the rule. With the stitches the ladder, solved by hand as
a nodal network, gives Lc = 0.95 pH. Both figures take each piece's own
inductance alone. The joins and stitches stand side by side 8.65 to 80 um apart
and carry their current the same way, so their mutual inductance adds. With
Grover's formula for parallel filaments 13.2 um long, Lc becomes 4.89 pH without
the stitches and 1.63 pH with them, so the drawn return lies between one and
two times the rule.

Each half is cap_rfcmim of 7 x 14 um: 148.68 fF (1.5 fF/um2 x 98 + 0.04 fF/um x 42)
behind lplate + lfeed - lskin = 5.915 + 3.294 - 2.159 = 7.05 pH, plus about
0.13 pH of Lskin beside Rskin near 75 GHz, 7.18 pH in all. The upper branch holds
the plate's run up (3.28 pH) and 8 Lc, the lower one the run down (0.65 pH), and
two series L-C branches of one C anti-resonate at f = sqrt(2 / (C (L1 + L2))) / 2 pi.
Without the stitches that is 77.6 GHz by the rule and 58.7 GHz at twice it, with
them 114.8 and 95.4 GHz. The emitter stack is common to both halves and does
not enter.

make test reads |h21| from 40 to 120 GHz in 0.5 GHz steps on the stitched copy,
the copy without stitches and the copy with the halves grounded at their plates,
each at one, two and three times the rule (tests/run.tcl, section The upper
ground sheet from 40 to 120 GHz). A notch is a local minimum of |h21| after
which it climbs again by at least 0.5 %, and the dip is where a copy falls
furthest below the grounded one. make test on the tree of commit a64583f gave,
for npn_mirror_degen at 1 mA a unit:

.. list-table:: The array from 40 to 120 GHz, tt, 27 C
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - Inductance
     - Grounded halves, \|h21\| and MSG at 80 GHz
     - Stitched, \|h21\| and MSG at 80 GHz
     - Stitched, notch and dip
     - Without stitches, \|h21\| at 80 GHz and dip
     - Hand value without stitches
   * - The rule
     - 3.055, 12.06 dB
     - 3.058, 12.06 dB
     - no notch; -2.8 % at 102.5 GHz
     - 2.939; -8.5 % at 73.0 GHz
     - 77.6 GHz
   * - Twice the rule
     - 3.194, 12.11 dB
     - 3.182, 12.02 dB
     - notch at 88.0 GHz; -7.4 % there
     - 3.159; -16.1 % at 56.0 GHz
     - 58.7 GHz
   * - Three times the rule
     - 3.328, 12.17 dB
     - 3.074, 11.07 dB
     - notch at 78.0 GHz; -11.7 % there
     - 3.304; -21.2 % at 47.0 GHz
     - 49.2 GHz

.. image:: ground_sheet.svg

doc/ground_sheet.svg is drawn by doc/plot_ground_sheet.py from the sweeps of the
same run (build/tests/degen_*/h21.dat). The dashed lines mark 60 and 100 GHz.

With the rule's inductance the stitched array has no notch from 40 to 120 GHz,
and at 80 GHz it matches the grounded copy to 0.1 % and 0.004 dB. Without the
stitches it dips at 73 GHz, 6 % under the hand value, and loses 3.8 % of |h21|
and 0.5 dB of MSG at 80 GHz. The block's own extracted array (bench/cell_sp.sp,
biased by the cell at 8.05 mA) gives the same picture: no notch at the rule,
-2.9 % at 102 GHz, and without the stitches a dip at 71 GHz against 75.6 GHz by
hand (its sheet runs read longer, because the upper sheet there joins XCD's
Metal5 plate and the rule takes the runs as 43 to 58 um wide).

At twice the rule the stitched array still notches, at 88 GHz and 7.4 % deep in
npn_mirror_degen and 7.6 % in the block, and the tests degen.notch_2x and
stage_bias.notch_2x are listed misses. Each half's own series inductance in the
kit's model keeps the branches' sum high, so the anti-resonance leaves 100 GHz at
twice the rule only when Lc falls to about 0.45 pH by the rule (allowing for the
8 % by which the hand value stood above the simulated dip), half of what six
stitches give. A wider stitch would lower Lc only a little (4.65 um gives
0.85 pH) and costs C's allowance, and the slot's height is set by the C bus,
which is as wide as its current needs at 125 C. With the mutual inductance the
drawn return sits near 1.7 times the rule, so a notch near 90 GHz a few per cent
deep is what we expect of the silicon, against a notch near 75 GHz and 8 % deep
without the stitches. The gain stage's designers should keep their band clear of
it or measure it.

make feed-ground runs the feed bench at every corner and -40/27/125 C on the
block's extracted netlist with the same pieces and the stitched ladder, with
Magic's wiring resistance of B, C and GND taken out in their place. On the
layout of commit 6b0bf24 the least real part at B was 2.97 ohm (sf_wcs, -40 C),
positive at all 21 conditions, against 3.24 ohm on the extracted netlist alone
in the sign-off run of the same layout. Scratch runs of the same copy on the
layout of a64583f, whose array is the same, give the sheet's share:

.. list-table:: Least real part at B over the 21 conditions, block copies of a64583f
   :header-rows: 1
   :widths: 30 22 22

   * - Inductance
     - Halves grounded at their plates
     - Stitched upper sheet
   * - The rule
     - 2.66 ohm
     - 2.97 ohm
   * - Twice the rule
     - 0.31 ohm
     - -1.48 ohm, 3 of 21 below zero

All four are least at sf_wcs, -40 C. At the rule the sheet costs nothing, and at
twice the rule it takes 1.8 ohm and turns the input resistance negative at three
conditions, where the study's schematic copy without wiring capacitance
(strip_l2) kept 1.48 ohm. The gain stage's stability analysis must carry the
sheets and the C bus as drawn, and base damping may be needed if the drawn
inductance proves to be twice the rule.

Extracted values
----------------

bench/array_rc.sp drives every emitter of the extracted cell alike, with B and C
following them so that neither the couplings between emitters nor the units'
junctions carry current, at tt and 27 C. Each emitter resistor reads 199.76 ohm
against 200.25 ohm by hand (260 ohm/sq x 1.275 / 2.006 + 2 x 35 / 2), and QR's four
segments the same. On a copy without the wiring capacitance each emitter's bypass
reads 297.61 fF against 297.36 fF by hand (two halves of 1.5 fF/um2 x 98 um2 +
0.04 fF/um x 42 um). The wiring adds 6.6 to 9.2 fF more, the most at the end units
beside the sheets' joins. tests/run.tcl holds them within 1 % and 3 % (degen.r_*
and degen.c_*, on commit 526e3fc).

Emitter return
--------------

The extraction gives the wires to an npn13G2 no resistance (design review
finding 11), so the return is set by hand. Every resistor's far end drops to one
return bus of Metal2 and Metal3 in parallel, 4.0 um tall, 0.0129 ohm/um at the
kit's high corner (0.103 ohm/sq each). The bus meets the lower ground sheet at one
star point. npn_array places it at the gap between two outputs, or at the column,
where QR's far end lies closest to the outputs' mean drop, and prints the drops at
1 mA a unit: the star sits at x = 30.275 um, between Q2 and Q3.

.. list-table:: Return drops at 1 mA a unit, build log of npn_mirror_degen
   :header-rows: 1
   :widths: 20 12 12 12 12 12 12 12 12 12

   * - 
     - QR
     - Q0
     - Q1
     - Q2
     - Q3
     - Q4
     - Q5
     - Q6
     - Q7
   * - Drop (mV)
     - 0.975
     - 0.780
     - 0.557
     - 0.223
     - 0.278
     - 1.035
     - 1.370
     - 1.592
     - 1.704

The outputs average 0.943 mV, 0.032 mV below QR, so the ratio moves by
0.032 mV / 251 ohm / 1 mA = +0.013 %, with 251 ohm as QR's r plus its 200 ohm. The
units themselves spread by -0.30 to +0.29 % about their mean, which the ratio does
not see. By the same arithmetic the star at the column would have put QR 0.77 mV
above the mean, +0.31 %.

These drops count the bus alone. The block's note (stage_bias, section Emitter
return) measures the whole paths of the drawn block with their via stacks, where
QR's far end and its emitter's stack put it 1.86 mV above the outputs' mean at
the typical corner.

Heating between units
---------------------

The kit's model gives each unit its own thermal node, so no unit warms another in
simulation. By hand, with each unit a point source of 1.3 mW (QR 1.2 mW) on a
silicon half-space, a unit at distance d warms another by P / (2 pi k d). At 27 C
(k = 148 W/m K) QR sits 0.43 K above ambient from its neighbours, the outputs
0.42 to 0.62 K, 0.56 K on average. The outputs run 0.13 K warmer than QR, and
at -2 mV/K their base-emitter voltage is 0.26 mV lower, which moves the ratio by
+0.10 %. At 125 C (k near 100 W/m K) the same gives +0.15 %. QR at the row's end
is cooler than an output by design of the floor plan, and the row is short enough
that the shift stays a tenth of the 3 % typical row.

Electromigration
----------------

The kit's current densities hold for 11 years at 105 C: Metal1 1 mA/um, Metal2 to
Metal5 2 mA/um, Via1 to Via4 0.4 mA a cut, TopVia1 1.4 mA and TopVia2 10 mA a cut.
By Black's law with n = 2 and 0.9 eV, the same life allows half of that at 125 C
and 0.31 of it at 140 C, the array's metal at 125 C with about 15 K of its own
heating. The bias case is the iout row's greatest current, 8.8 mA, 1.1 mA a unit
and 1.0 mA in QR. A driven class-A stage draws more on average as it compresses.
We take 25 % more (11 mA) as the driven case until the gain stage is
characterised.

.. list-table:: Use of the kit's limit at the bias case, and life at 140 C
   :header-rows: 1
   :widths: 30 16 9 9 9 10 10

   * - Conductor
     - Density
     - 105 C
     - 125 C
     - 140 C
     - Life at 140 C, bias
     - Life at 140 C, driven
   * - Collector strap, Metal1 and Metal2 1.2 um each
     - 1.1 mA in 3.6 mA
     - 0.31
     - 0.61
     - 0.98
     - 11.4 y
     - 7.3 y
   * - C bus, each piece
     - 1.0 mA/um
     - 0.50
     - 1.00
     - 1.61
     - 4.2 y
     - 2.7 y
   * - C stack, 81 cuts a via level
     - 0.11 mA a cut
     - 0.27
     - 0.54
     - 0.88
     - 14.4 y
     - 9.2 y
   * - C stack, 16 TopVia1
     - 0.55 mA a cut
     - 0.39
     - 0.79
     - 1.27
     - 6.9 y
     - 4.4 y
   * - C stack, 4 TopVia2
     - 2.2 mA a cut
     - 0.22
     - 0.44
     - 0.71
     - 21.9 y
     - 14.0 y
   * - Emitter to resistor, Metal4 1.2 um
     - 0.92 mA/um
     - 0.46
     - 0.92
     - 1.48
     - 5.0 y
     - 3.2 y
   * - Resistor pads, 8 cuts a via level
     - 0.14 mA a cut
     - 0.34
     - 0.69
     - 1.11
     - 9.0 y
     - 5.7 y
   * - Return bus, Metal2 and Metal3 4 um, 5.5 mA beside the star
     - 0.69 mA/um
     - 0.34
     - 0.69
     - 1.11
     - 9.0 y
     - 5.7 y
   * - Star, 64 Via3 and Via4 cuts, 9.8 mA
     - 0.15 mA a cut
     - 0.38
     - 0.77
     - 1.23
     - 7.2 y
     - 4.6 y

Every conductor holds the kit's limit derated to 125 C at the bias case, the C
bus exactly. None of them holds it at 140 C, and the C bus is the weakest, 4.2
years at a constant 140 C with 8.8 mA and 2.7 years driven. Widening the C bus
1.6 times for 140 C would add about 3 fF to C, and the collector strap cannot grow
past the pitch. The rppd heads carry 1.1 mA against the kit's PCell limit of
2.4 mA for a 2 um segment. The life figures assume the worst case without a break,
which a driver does not see in use. The gain stage's own mission profile decides
whether the C bus is widened.

Not run
-------

- The lower ground sheet is the copies' ground. Its own way to the gain stage's
  ground at the array's lower edge is common to both halves and is not modelled.
- No mutual inductance between pieces was modelled, only each piece's own. The
  estimate of the stitches' and joins' mutual inductance above is by hand.
- The rfcmim comparison of lib/rf_parasitics.py fails by 2.4 to 3 times, and no
  field solver was run to settle which figure holds for the drawn plates and buses.
- The thermal estimate is a point-source sum, not a run. The B and C pads' leads to
  the gain stage are not part of this cell.

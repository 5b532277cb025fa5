Mismatch study
==============

The kit gives every npn13G2 instance its own area factor with a sigma of 10 %, and
the factor scales the unit's emitter resistance and high-injection current too.
With one reference unit QR against eight output units the ratio Iout / (8 Iqr)
therefore spreads by 10 % x sqrt(1 + 1/8) = 10.6 % of r / (r + RE), where r is the
unit's own incremental resistance at 1 mA and RE the external emitter resistor.
QR's current is held by the loop, so an area error in QR moves its base-emitter
voltage by r Iqr times the error, and each output sees that through r + RE. QR's
own degeneration therefore does nothing for the spread. It only has to drop the
same voltage as an output unit's, so the ratio stays at 1:8.

An external resistor brings a spread of its own. The kit's rppd gives each
instance 1.5 % of sheet resistance and 0.01 um of width and length at one sigma,
whatever its size, so a 200 ohm segment (2 by 1.275 um, 17.5 % of it in the
heads) varies by about 1.48 %. That enters the ratio as RE / (r + RE) of the
mean of the array's resistors against QR's.

Without degeneration the 8 % row is far out of reach. 40 samples give a sigma of
8.77 % and -23.3 to +29.3 % at 3 sigma (table below, attempt none). Every
attempt below puts about 200 mV under each unit, the figure the plan starts from.
The attempts differ in where the resistance sits and whether it is bypassed.

Attempts
--------

A, plain
   200 ohm of rppd (w 2 um, l 1.275 um) under each output unit. QR's emitter
   has four such segments, two in series and two in parallel, so it drops the
   same voltage at 1 mA with half the resistor spread of one segment.

B, bypassed
   A, with a 16 x 16 um cap_cmim (0.387 pF) across each output unit's resistor.
   The corner frequency, 1 / (2 pi 200 ohm 0.387 pF) = 2.1 GHz, lies far below
   80 GHz, where the cap is 5.1 ohm. B was chosen first, before the caps were
   drawn.

C, shared
   The eight emitters join at one node EA over one 25 ohm rppd, 16 um wide and as
   long as QR's single 200 ohm segment, so both run at the same current density
   and drop the same voltage. One bank of eight 16 x 16 um caps bypasses EA.

D, strip (chosen)
   A, with two cap_cmim halves of 7 x 14 um (0.297 pF in all) across each output
   unit's resistor, one above the unit and one below it, fed at their middle
   through a stack from the emitter to a TopMetal1 plate. The row is re-pitched to
   8.65 um, so each half lies over its own unit. npn_mirror_degen draws it, and
   doc/output_array.rst describes the drawing.

Each attempt is a patch to netlist/stage_bias.spice in study/mismatch/, except
D, which is the schematic itself. The array's bypass caps come last in the
netlist, so A, B and D draw the same mismatch for every other device, and their
DC figures agree to the fourth digit. C's resistors differ in number, so its
samples draw other numbers. study/mismatch/none.patch restores the array without
degeneration, the schematic of commit c6fe897.

The kit's cap_cmim model is a capacitor and 55 mohm. The kit's RF model of the
same MIM, cap_rfcmim, adds the plate's and the feed's inductance and the
substrate, and at 80 GHz a 16 x 16 um cap reads 0.84 + j2.93 ohm on it against
0.055 - j5.15 ohm on cap_cmim (self-resonant at 63.8 GHz). B and D are therefore
judged again on cap_rfcmim:

- bypassed_rf is B with each cap a cap_rfcmim with a 2 um feed
  (study/mismatch/bypassed_rf.patch). B was never drawn, so it carries no stack,
  plate or bus.
- strip is D with every piece that lib/rf_parasitics.py measures on the drawn
  array (make build/rf/npn_mirror_degen.txt) in series and each half a
  cap_rfcmim: the emitter stack, the plate to each half, and the ladders of the
  B and C buses from their stacks at the row's centre to each unit.
  study/mismatch/strip_copy.tcl writes the copy from the table.
- strip_caps carries the emitter stacks and plates alone, strip_bare the
  cap_rfcmim halves alone, and strip_l2 and strip_l3 every piece with two and three
  times the bar rule's inductance, because the rule reads 2.4 to 3 times below
  the kit's own fit on cap_rfcmim's feed (doc/output_array.rst).

The array of 526e3fc had no stitches between its ground sheets, and these runs
put every half on ground at its plate. Since commit a64583f the table and the
copies carry the upper ground sheet with its stitches (doc/output_array.rst,
section Upper ground sheet), so a new ``make study-mismatch`` gives strip,
strip_l2 and strip_l3 with the sheet in them. The results below were not rerun.

On cap_rfcmim with its stack and plate, D's bypass reads 1.66 - j2.97 ohm at
80 GHz and resonates at 106 GHz. The plan sized the cap for series resonance near
80 GHz, 0.2 to 0.25 pF against the 16 pH of a 16 um cap fed at its edge. Fed at
the middle, each half's own inductance is about 6 pH and the two halves with
their stack about 5 pH, so resonance at 80 GHz would take about 0.8 pF, which
does not fit over the unit. The halves are sized instead for the real part at B
(section Results).

Results
-------

Every figure comes from ``make study-mismatch STUDY_CORES=6`` on the schematic
of commit 526e3fc with the parasitics table of npn_mirror_degen drawn there, run on
2026-12-20 (ngspice 45, one thread a run, reltol 1e-4, rshunt 1e12), unless a
scratch run is named. It copies the benches and the configuration into
build/study/ATTEMPT, patches the schematic or writes it with strip_copy.tcl, and
runs ``signoff sim`` for:

- dc at every corner and condition and over the 40 fixed-seed samples of the rows
  ratio_mc and iout_mc (tt, 27 C, 3.3 V), with bench/sample_stats.awk over the
  samples' logs
- feed at every corner, -40/27/125 C, for the least real part of the impedance
  at B from 100 MHz to 100 GHz with the feed attached (row zin_b_positive)
- gain (bench/array_gain.sp) at tt, 27 C, 3.3 V: the cell biases its own array,
  IREF is trimmed until the array draws exactly 1.000 mA a unit, C sits at
  1.5 V, and Y-parameters from B to C give |h21| and MSG = |y21 / y12| at 80 GHz
- headroom (bench/headroom.sp) at -40 C and 3.0 V on every corner: XPB's
  source-drain voltage less its vdsat from the PSP operating point

The DC figures do not depend on the bypass. B, bypassed_rf, D and its copies
without buses agree to the fifth digit with A, and the buses of strip move the
ratio by -0.035 points.

.. list-table:: DC and mismatch, make study-mismatch on 526e3fc
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Figure
     - none
     - A, plain
     - B and D
     - C, shared
     - D with buses
   * - ratio_dev_pct, mean and sigma (%)
     - +3.04, 8.77
     - +0.24, 2.04
     - +0.24, 2.04
     - +0.39, 2.00
     - +0.21, 2.04
   * - ratio_dev_pct, mean - 3 sigma to mean + 3 sigma (%)
     - -23.26 to +29.34
     - -5.89 to +6.37
     - -5.89 to +6.37
     - -5.61 to +6.39
     - -5.92 to +6.34
   * - ratio_mc, -8 to 8 %
     - missed
     - met
     - met
     - met
     - met
   * - iout_ma, mean - 3 sigma to mean + 3 sigma (mA)
     - 6.07 to 10.38
     - 7.42 to 8.55
     - 7.42 to 8.55
     - 7.46 to 8.55
     - 7.42 to 8.55
   * - XPB over vdsat, ss_wcs, -40 C, 3.0 V (V)
     - 0.549
     - 0.282
     - 0.282
     - 0.282
     - 0.282

.. list-table:: The bypass at 80 GHz and the real part at B, make study-mismatch on 526e3fc
   :header-rows: 1
   :widths: 34 22 14 14

   * - Attempt
     - Least real part at B (ohm)
     - \|h21\|
     - MSG (dB)
   * - none
     - 8.68, sf_wcs, -40 C
     - 3.851
     - 12.45
   * - A, plain
     - 18.41, ff_wcs, -40 C
     - 2.402
     - 6.47
   * - B, on cap_cmim
     - 6.91, sf_wcs, -40 C
     - 3.787
     - 12.36
   * - B, on cap_rfcmim (bypassed_rf)
     - 10.86, sf_wcs, -40 C
     - 3.863
     - 12.34
   * - C, shared
     - 6.91, sf_wcs, -40 C
     - 3.830
     - 12.36
   * - D, on cap_cmim (the schematic)
     - 6.35, sf_wcs, -40 C
     - 3.794
     - 12.35
   * - D, cap_rfcmim halves alone (strip_bare)
     - 7.61, sf_wcs, -40 C
     - 3.826
     - 12.36
   * - D, with stacks and plates (strip_caps)
     - 8.33, sf_wcs, -40 C
     - 3.809
     - 12.28
   * - D, with stacks, plates and buses (strip)
     - 5.29, sf_wcs, -40 C
     - 3.790
     - 12.27
   * - D, every inductance doubled (strip_l2)
     - 1.48, sf_wcs, -40 C
     - 3.821
     - 12.28
   * - D, every inductance tripled (strip_l3)
     - -2.41, sf_wcs, -40 C (3 of 21 below zero)
     - 3.819
     - 12.28

The gain figures are the array's alone, at the same 1.000 mA a unit and 1.5 V for
every attempt, and none of them holds Magic's wiring capacitance (doc/output_array.rst
gives the drawn array with it). Only D is drawn. The array of npn_mirror_degen is
4058 um2 against 1227 um2 for npn_mirror, so D costs 2831 um2 with its
resistors, stacks, sheets and the column of B and C. For A, B and C the areas
are estimates from the library's test cells: about 27 um2 for each 200 ohm
segment at the pitch of base_resistor (229.7 um2 for eight 2.045 um segments),
330 um2 for the array's, and 368 um2 for each 16 x 16 um cap at the pitch of decap
(2097.2 um2 for eight 13 x 13 um caps), 2950 um2 for B's and C's.

The ratio of every attempt over the 40 samples:

.. image:: mismatch_study.svg

doc/mismatch_study.svg is drawn by doc/plot_mismatch.py from build/study.

On cap_cmim the least real part at B of every attempt lies near 100 GHz, where
the array's own base resistance is what remains, and the feed's 300 ohm to the
decoupled bus keeps it positive below. On cap_rfcmim with the drawn pieces it
moves down to 35 to 42 GHz. Scratch runs of the feed deck at sf_wcs, -40 C put
strip's least (with the 10.35 um halves first drawn) at 38 GHz and strip_l3's at
35 GHz, both well below the bypass's resonance, where each unit's emitter is
still capacitive. Case 2 of doc/design_review.rst found -311 ohm at
3.1 GHz for eight units bypassed by 0.4 pF without the feed. With the feed
attached, a scratch run of attempt B's feed deck at sf_wcs, -40 C read 723 ohm
at 100 MHz, 320 ohm at 1 GHz, 324 ohm at 3.2 GHz and 189 ohm at 10 GHz, and none
of the 21 conditions crossed zero. The same scratch deck with a 10 x 10 um bypass
(0.15 pF) went to -2.18 ohm near 40 GHz, so the bypass must not shrink without
base damping.

The real part at B is what the drawing costs. The halves alone keep 7.61 ohm, the
stacks and plates raise it to 8.33 ohm, and the buses take it to 5.29 ohm. Scratch
copies with the 10.35 um halves first drawn that tripled one ladder at a time
(feed deck, every corner) read -6.32 ohm with the C ladder's inductance tripled
and +0.23 ohm with B's, so the collector
bus's inductance, fed back through the units' base-collector capacitance, is what
turns the input resistance negative. In the stage the collector's load network
adds its own inductance there, so the gain stage's stability analysis must carry
the C bus as drawn.

The halves were first drawn 10.35 um long (0.22 pF a unit, resonant near 159 GHz
alone). Scratch runs of strip on that layout read 1.83 ohm with the bar rule and
-2.60 and -7.22 ohm with twice and three times its inductance. Halves of 14 um
read 5.29, 1.48 and -2.41 ohm, and halves of 18 um (scratch, 0.38 pF) 6.08 ohm
with the bar rule and -1.52 ohm at three times it. Against the 10.35 um halves
the 14 um ones cost 680 um2 and the 18 um ones 1420 um2. The 14 um halves keep
the real part positive up to twice the rule's inductance, so D draws them. All three lengths keep MSG within 0.2 dB of the array without
degeneration.

Attempt A loses 6 dB of MSG and a third of h21 at 80 GHz, which the gain stage
cannot spare. Attempt C matches B at 80 GHz in the schematic, where a node shared
by eight units has no length. Drawn, the eight emitters reach one bank over
about 50 um of bus, and 10 um of lead is already 3 ohm at 80 GHz against the
bypass's 5 ohm. C also leaves the units without ballast, so one unit's current
follows its own area factor in full.

Sigma check
-----------

bench/unit_r.sp steps IREF by 1 % at tt, 27 C, 3.3 V and reads QR's base-emitter
voltage against its current: r = 51.1 ohm at 0.9966 mA, with the self-heating
at DC in it. QR's emitter reads 200.09 ohm. By hand, with the model figures of
doc/stage_bias.rst, section Hand calculation, r = Vt' / Ic + RE - a' rth Vce Vt'
= 35.7 + 28 - 0.0238 x 11352 x 1.21 x 0.0357 = 52.0 ohm, and
stage_bias.unit_r holds the bench to it within 5 %. The 40 samples of one attempt give a
sigma good to about 11 % of itself, so the check uses 300 fixed-seed samples of
the same bench.

.. list-table:: Ratio sigma at 200 ohm, tt, 27 C, 3.3 V
   :header-rows: 1
   :widths: 40 16 16

   * - 
     - B, bypassed
     - C, shared
   * - The plan's 10.6 % x r / (r + RE), r 51.1, RE 200.1 ohm
     - 2.157 %
     - 2.157 %
   * - Resistor term, 1.48 % x RE / (r + RE) over the array's and QR's segments
     - 0.724 %
     - 1.62 %
   * - Both, root sum of squares
     - 2.275 %
     - 2.70 %
   * - 300 samples (make study-mismatch on 526e3fc)
     - 2.218 %, mean +0.257 %
     - 2.413 %, mean +0.535 %
   * - 300 samples, mean - 3 sigma to mean + 3 sigma
     - -6.40 to +6.91 %
     - -6.70 to +7.77 %

The same 300 samples of D, bypassed_rf and D on cap_cmim (the schematic) give
B's 2.218 % and +0.257 % to the fourth digit, and strip with its buses 2.217 %
about +0.223 % (-6.43 to +6.87 %). The figures of B and C repeat those of the run
on c4216a3.

The plan's formula gives B's sigma to within 3 %, and with the resistor term
within 3 %, both inside the 4 % that 300 samples resolve. For B the resistor
term is sqrt(1/8 + 1/4) of one segment, eight segments in the array against
four in QR. For C it is sqrt(2) of one segment, one wide resistor against one
narrow one, because the kit's rppd mismatch does not shrink with area. The
estimate overstates C by 12 %, most likely the width term, which this estimate
counts in full for both the body and the heads. The formula with r and RE
swapped would give 8.5 %, four times the simulated figure.

Choice
------

Attempt D goes into netlist/stage_bias.spice and into npn_array. It is the only
bypass that lies over its own unit at any pitch the kit's TopMetal1 space allows
(design review finding 15), it meets ratio_mc with 1.6 points to spare at 40
samples and 1.1 at 300, and on cap_rfcmim with the drawn stacks, plates and buses
it keeps MSG at 80 GHz 0.18 dB under the array without degeneration and |h21|
within 2 %. Its real part at B stays positive at every corner with the bar rule's
inductance (5.29 ohm) and with twice it (1.48 ohm), and falls to -2.41 ohm at
sf_wcs, -40 C with three times it. That margin is what the study leaves open: the
rule and the kit's fit for cap_rfcmim's feed disagree by 2.4 to 3 times, and the C
bus's inductance is what sets it.

B on cap_rfcmim keeps more real part (10.86 ohm) and the same MSG, but only
without stacks, leads or buses. Its 16 x 16 um caps do not fit over a 6.7 um or
8.65 um pitch, and beside the row each lies 10 to 25 um from its emitter (finding
15), 2.5 to 12.5 ohm of lead at 80 GHz that the copy does not carry.

D costs 200 mV of headroom like every degenerated attempt (XPB keeps 0.28 V over
vdsat at ss_wcs, -40 C, 3.0 V) and 2831 um2 over npn_mirror, 620 um2 more than
the plan's budget for the array and its bypass. C saves about 80 um2 of resistor,
spreads 9 % more in 300 samples, and relies on a bus length the schematic can't
see.

The degeneration also takes most of the corner spread out of the ratio: ratio_all
reads +0.10 to +0.63 % over the 63 conditions against +0.64 to +4.28 % without
it, so the stretch row is met. The ratio centres at +0.31 % at tt, 27 C rather
than the +1 to +2 % the plan asked for, and bias_share reaches 14.78 % at fs_bcs,
125 C, 3.6 V against 15 %. Across the 40 samples at tt, 27 C, 3.3 V bias_pct
reaches 15.006 % (mean 14.34 %, sigma 0.29 %), which no row holds, because
bias_share is judged at the corners only. Centring the ratio at the plan's +1 to
+2 % would cost ratio_mc its margin. By arithmetic, not by a run, segments under
QR 1.5 % longer would add about 3 mV to QR's drop and 1.2 points to the ratio
(0.39 % a millivolt through r + RE), and the 300-sample mean plus 3 sigma would
reach about 8.1 %. We keep the ratio where it is and the bias share at 0.22
points under its limit. These figures are those of the run on c4216a3 and of
make char-stage_bias there, which the DC figures of 526e3fc repeat.

What npn_array draws
--------------------

npn_array with degeneration 200 and bypass {7.0 14.0} draws D (doc/output_array.rst):

- Under each output unit, one rppd segment of 2 by 1.275 um (200.25 ohm) from
  the unit's emitter to one return bus, drawn with rppd_resistor.
- Under QR at the row's left end, four such segments, two in parallel twice in
  series, of the same orientation and height as the array's.
- Across each output resistor, two 7 x 14 um cap_cmim halves from cmim_array,
  one above the unit and one below it, on Metal5 ground sheets and fed at the
  middle through a stack and a TopMetal1 plate. QR's resistor is not bypassed.
- B and C on TopMetal2 pads at the row's centre, and the return bus's star point
  where QR's drop matches the outputs' mean.

Not run
-------

- The attempts run on the schematic. The drawn pieces enter D's copies as series
  R and L from lib/rf_parasitics.py, and Magic's wiring capacitance only the
  extracted array of doc/output_array.rst. The ground sheets are taken as ideal.
- The emitter return and the heating between units are estimated by hand in
  doc/output_array.rst (+0.013 % and +0.10 % of ratio), not simulated.
- No field solver settled the inductance of the plates and buses, which the
  study bounds by running it twice and three times.
- No transient ran with mismatch, and no attempt was run at other IREF values.
- A bypass with base damping was not tried. D stays positive without it up to
  twice the bar rule's inductance, and damping at B costs the stage's gain in a
  way MSG does not show.
- The benches start Newton with the npn13G2 thermal nodes at 15 K, named by the
  schematic's instances (xdut.xq0.t and so on). An extracted netlist renames the
  devices, and ngspice only warns about a nodeset on a missing node, so the
  convergence failures that the nodesets cure may come back there.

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

B, bypassed (chosen)
   A, with a 16 x 16 um cap_cmim (0.387 pF) across each output unit's resistor.
   The corner frequency, 1 / (2 pi 200 ohm 0.387 pF) = 2.1 GHz, lies far below
   80 GHz, where the cap is 5.1 ohm.

C, shared
   The eight emitters join at one node EA over one 25 ohm rppd, 16 um wide and as
   long as QR's single 200 ohm segment, so both run at the same current density
   and drop the same voltage. One bank of eight 16 x 16 um caps bypasses EA.

Each attempt is a patch to netlist/stage_bias.spice in study/mismatch/, except
B, which is the schematic itself. The array's bypass caps come last in the
netlist, so A and B draw the same mismatch for every other device, and their DC
figures agree to the fourth digit. C's resistors differ in number, so its samples draw other
numbers. study/mismatch/none.patch restores the array without degeneration, the
schematic of commit c6fe897.

Results
-------

Every figure comes from ``make study-mismatch`` on the schematic of commit
c4216a3, run on 2026-12-20 (ngspice 45, one thread a run, reltol 1e-4, rshunt
1e12), unless a scratch run is named. It copies the benches and the configuration
into build/study/ATTEMPT, patches the schematic, and runs ``signoff sim`` for:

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

.. list-table:: The attempts, make study-mismatch on c4216a3
   :header-rows: 1
   :widths: 24 16 16 16 16

   * - Figure
     - none
     - A, plain
     - B, bypassed
     - C, shared
   * - ratio_dev_pct, mean and sigma (%)
     - +3.04, 8.77
     - +0.24, 2.04
     - +0.24, 2.04
     - +0.39, 2.00
   * - ratio_dev_pct, mean - 3 sigma to mean + 3 sigma (%)
     - -23.26 to +29.34
     - -5.89 to +6.37
     - -5.89 to +6.37
     - -5.61 to +6.39
   * - ratio_mc, -8 to 8 %
     - missed
     - met
     - met
     - met
   * - iout_ma, mean and sigma (mA)
     - 8.225, 0.717
     - 7.989, 0.188
     - 7.989, 0.188
     - 8.001, 0.182
   * - iout_ma, mean - 3 sigma to mean + 3 sigma (mA)
     - 6.07 to 10.38
     - 7.42 to 8.55
     - 7.42 to 8.55
     - 7.46 to 8.55
   * - Least real part at B, 100 MHz to 100 GHz (ohm)
     - 8.88, sf_wcs, -40 C
     - 19.31, ff_wcs, -40 C
     - 6.95, sf_wcs, -40 C
     - 6.96, sf_wcs, -40 C
   * - \|h21\| at 80 GHz
     - 3.851
     - 2.402 (-4.1 dB)
     - 3.787 (-0.15 dB)
     - 3.830 (-0.05 dB)
   * - MSG at 80 GHz (dB)
     - 12.45
     - 6.47 (-5.98)
     - 12.36 (-0.09)
     - 12.36 (-0.09)
   * - XPB over vdsat, ss_wcs and ss_bcs, -40 C, 3.0 V (V)
     - 0.549, 0.618
     - 0.282, 0.383
     - 0.282, 0.383
     - 0.282, 0.383
   * - Extra area, estimated (um2)
     - 0
     - 330
     - 330 + 2950
     - 250 + 2950

The gain figures are the array's alone. The bracketed changes are against the
array without degeneration at the same 1.000 mA a unit and 1.5 V. The areas are
estimates from the library's test cells, not drawings: about 27 um2 for each
200 ohm segment at the pitch of base_resistor (229.7 um2 for eight 2.045 um
segments), and 368 um2 for each 16 x 16 um cap at the pitch of decap (2097.2 um2
for eight 13 x 13 um caps).

The ratio of every attempt over the 40 samples:

.. image:: mismatch_study.svg

doc/mismatch_study.svg is drawn by doc/plot_mismatch.py from build/study.

In every attempt the least real part at B lies near 100 GHz, where the array's
own base resistance is what remains, and the feed's 300 ohm to the decoupled bus
keeps it positive below. Case 2 of doc/design_review.rst found -311 ohm at
3.1 GHz for eight units bypassed by 0.4 pF without the feed. With the feed
attached, a scratch run of attempt B's feed deck at sf_wcs, -40 C read 723 ohm
at 100 MHz, 320 ohm at 1 GHz, 324 ohm at 3.2 GHz and 189 ohm at 10 GHz, and none
of the 21 conditions crossed zero. The same scratch deck with a 10 x 10 um bypass
(0.15 pF) went to -2.18 ohm near 40 GHz, so the bypass must not shrink without
base damping.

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
   * - 300 samples (make study-mismatch on c4216a3)
     - 2.218 %, mean +0.257 %
     - 2.413 %, mean +0.535 %
   * - 300 samples, mean - 3 sigma to mean + 3 sigma
     - -6.40 to +6.91 %
     - -6.70 to +7.77 %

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

Attempt B goes into netlist/stage_bias.spice and into the layout. It meets
ratio_mc with 1.6 points to spare at 40 samples and 1.1 at 300, keeps the array's
gain at 80 GHz within 0.1 dB, keeps the real part at B positive everywhere, and
gives each unit its own ballast. It costs 200 mV of headroom and about 3300 um2,
most of it in the bypass caps. XPB keeps 0.28 V over vdsat at ss_wcs, -40 C,
3.0 V, and 0.216 V at ss_wcs, 125 C, 3.0 V, the least of the 63 conditions of
bench/headroom.sp on the schematic of c4216a3, where vdsat is larger when hot. C saves about 80 um2 of resistor, spreads 9 % more in 300 samples,
and relies on a bus length the schematic can't see.

The degeneration also takes most of the corner spread out of the ratio: ratio_all
reads +0.10 to +0.63 % over the 63 conditions against +0.64 to +4.28 % without
it, so the stretch row is met. The ratio now centres at +0.31 % at tt, 27 C
rather than the +1 to +2 % the plan asked for, and bias_share reaches 14.78 % at
fs_bcs, 125 C, 3.6 V against 15 %. Across the 40 samples at tt, 27 C, 3.3 V
bias_pct reaches 15.006 % (mean 14.34 %, sigma 0.29 %), which no row holds,
because bias_share is judged at the corners only. Centring the ratio at the
plan's +1 to +2 % would cost ratio_mc its margin. By arithmetic, not by a run,
segments under QR 1.5 % longer would add about 3 mV to QR's drop and 1.2 points to
the ratio (0.39 % a millivolt through r + RE), and the 300-sample mean plus
3 sigma would reach about 8.1 %. We keep the ratio where it is and the bias share
at 0.22 points under its limit.

What npn_array must draw
------------------------

- Under each output unit, one rppd segment of 2 by 1.275 um (200 ohm) from the
  unit's emitter to the star point of GND, drawn with rppd_resistor.
- Under QR, four such segments, two in series and two in parallel, of the same
  orientation and at the same pitch, so their heads and temperature track the
  array's.
- Across each output resistor, a 16 x 16 um cap_cmim from cmim_array, over the
  array's own line and within a few micrometres of its emitter (design review
  finding 13). QR's resistor is not bypassed.

Not run
-------

- Nothing here is extracted. Lead inductance and resistance from each emitter to
  its cap, and the emitter bus of finding 11, wait for the layout.
- The shared heating between units is not in the model, and the hand estimate of
  the plan (about 0.2 % of ratio with degeneration) was not redone.
- No transient ran with mismatch, and no attempt was run at other IREF values.
- A bypass with base damping was not tried, since B stayed positive without it.
- The benches start Newton with the npn13G2 thermal nodes at 15 K, named by the
  schematic's instances (xdut.xq0.t and so on). An extracted netlist renames the
  devices, and ngspice only warns about a nodeset on a missing node, so the
  convergence failures that the nodesets cure may come back there.

stage_bias
==========

stage_bias sets the quiescent current of an eight-unit npn13G2 output array from
a 100 uA reference. The reference is sunk into IREF, scaled to 10 uA by an
sg13_hv_nmos mirror and to 1.0 mA by an sg13_hv_pmos mirror, and that current sets
the reference unit QR. The helper MH drives the mirror bus MB from QR's collector
node CR, and MB biases QR through RR (2.4 kohm) and the array through RF
(300 ohm) and the pin BIAS. The array sits at eight times QR's current, 8.0 mA.
The schematic is netlist/stage_bias.spice. It has no layout yet, so every figure
here is the schematic's.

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
     - power-down, active high, 3.3 V CMOS level
   * - BIAS
     - base feed, 300 ohm from the decoupled mirror bus MB
   * - B
     - base of the output array
   * - C
     - collector of the output array, 1.5 V from the stage's load

The MOS chain is ref_mirror with its sizes unchanged (doc/ref_mirror.rst). The
NMOS array gains one 2/8 um unit, XNS, which feeds the cascode bias with 5 uA.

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
dissipates less than an output unit, runs cooler, and the npn ratio error comes
out at about +1.9 %, which keeps the bias share away from its 15 % (the plan,
section Current budget).

.. list-table:: Devices
   :header-rows: 1
   :widths: 10 34 26

   * - Instance
     - Role
     - Size
   * - XIP, XIN
     - power-down inverter, PD to PDB
     - 0.5/10 um PMOS, 1/0.45 um NMOS
   * - XSW
     - IREF switch, opened by PD
     - 10/0.45 um NMOS
   * - XNA, XNB, XNS
     - NMOS mirror: diode, 10 uA output, 5 uA cascode bias
     - 20, 2 and 1 units of 2/8 um
   * - XNDA, XNDB
     - NMOS dummies on NG and PG
     - 8 and 2 units of 2/8 um
   * - XPA, XPB
     - PMOS mirror: diode, 1.0 mA output into CR
     - 1 and 100 units of 2/2 um
   * - XPDA, XPDB
     - PMOS dummies on PG and CR
     - 1 and 6 units of 2/2 um
   * - XPS, XPS2
     - PMOS mirror of the cascode bias
     - 16/2 um each
   * - XMD, XMZ
     - cascode bias stack from VG to GND
     - 5/1 um NMOS, 4/6 um PMOS (NWell on Z)
   * - XMC
     - cascode of QR's collector
     - 20 units of 10/0.45 um NMOS
   * - XQR
     - npn reference
     - one npn13G2, Nx=1
   * - XMH
     - helper, source follower from VDD to MB
     - 20/1 um NMOS
   * - XRR0 to XRR7, XRF
     - RR and RF
     - nine rppd segments of 2/2.045 um
   * - XCD
     - decoupling of MB
     - 8 cap_cmim units of 13 x 13 um
   * - XRPD
     - permanent pull-down of MB
     - rhigh 0.5/36 um
   * - XLK
     - leaker on CR, on while VDD is up
     - 0.3/20 um NMOS
   * - XDN, XDC, XDM
     - power-down pull-downs of NG, CR and MB
     - 1/0.45, 10/0.45 and 1/0.45 um NMOS
   * - XDG
     - power-down pull-down of VG, released last
     - 0.3/10 um NMOS
   * - XUP, XUS
     - power-down pull-ups of PG and VS
     - 1/0.45 um PMOS each
   * - XQ0 to XQ7
     - output array
     - eight npn13G2, Nx=1, each its own instance

The loop through MH, MB, RR, QR and CR is not compensated yet. The compensation
comes with the loop bench, at CR or as an R-C branch beside XCD, never in series
with it.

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

XIP is long, because PD comes from 3.3 V CMOS and may sit 0.6 V below a 3.6 V
rail. With a 2/0.45 um XIP the inverter drew 2.8 uA at ff_bcs, 125 C with PD at
3.0 V and VDD at 3.6 V.

XRPD holds MB low when nothing drives it. With IREF open, the PMOS output still
leaks into CR, and without XLK that leakage would lift CR until MH turned on. XLK
drains it. It costs 3 to 9 uA of QR's 1.0 mA while the cell runs, 4.9 uA at tt.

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
     - ipd_ua, the current into VDD, C and IREF with PD at 3.0 V, the least high
       level of a 3.3 V CMOS driver, and the IREF pin voltage, v(CR) and the other
       inner nodes
   * - open
     - bench/open.sp
     - iout_ua, the current into C with the IREF pin open
   * - pdstep
     - bench/pd_step.sp
     - a transient with PD released at 1 us and asserted at 3 us: qc_max_v (the
       largest v(QC) after release), iout_peak_on_ma and iout_peak_off_ma (the
       largest output current after each edge) and iout_ma just before the second
       edge. No row reads it yet.

IREF comes from its own bench supply in dc and supply, so the VDD source carries
the cell's current alone and IREF is counted once. In pd and pdstep the reference is a
bench sg13_hv_pmos mirror from a supply at the rail, so its compliance ends at
VDD. The
dc bench joins BIAS to B through a 0 V source, which reads the array's base
current (ifeed_ua). With the IREF pin open, the open bench starts its operating
point from IREF at 0 V, because ngspice's source stepping otherwise failed at
ff_bcs, 27 C, 3.6 V and three more conditions.

Operating point
---------------

At tt, 27 C, VDD 3.3 V and C at 1.5 V, ``make char-stage_bias`` on the schematic
of commit ededbfe printed:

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
     - 1.8289 V
     - MB plus MH's gate-source voltage
   * - v(VG)
     - 2.4613 V
     -
   * - v(Z)
     - 1.4040 V
     -
   * - v(QC)
     - 1.4021 V
     - QR's collector-emitter voltage
   * - v(MB)
     - 0.87665 V
     -
   * - v(B)
     - 0.87281 V
     -
   * - QR collector current
     - 0.99800 mA
     -
   * - Output current
     - 8.1318 mA
     - 1.0165 mA a unit
   * - Array base current
     - 12.835 uA
     - through RF
   * - Current into VDD
     - 1.0449 mA
     -
   * - ratio_dev_pct
     - +1.8512 %
     -
   * - bias_pct
     - 14.080 %
     -

Hand calculation
----------------

We check each dc figure at tt, 27 C and 3.3 V against a calculation from the
chain. Inputs from other runs:

- ref_mirror at the same corner (doc/ref_mirror.rst): the NMOS stage reads
  +0.29497 % with PG at 1.8146 V, as here, and the PMOS stage -0.040672 % with its
  output at 1.9 V. Its lambda of 0.0050237 /V moves the PMOS stage to
  -0.040672 + 100 x 0.0050237 x (1.9 - 1.8289) = -0.0050 % with CR at 1.8289 V.
  Its output current at 1.9 V is 0.99926 mA at a 3.0 V rail and 1.0051 mA at
  3.6 V.
- bench/stage_bias_parts.sp (plain ngspice, mos_tt and res_typ, 27 C): XLK takes
  4.8882 uA with its drain at 1.8289 V, 4.0108 uA at 3.0 V and 5.7007 uA at 3.6 V,
  and XRPD takes 7.4997 uA at 0.87665 V.

The chain:

- XPB = 100 uA x 0.1 x 1.0029497 x 100 x 0.999950 = 1.002900 mA
- Iqr = XPB - XLK = 1.002900 - 0.004888 = 0.998012 mA

The npn ratio follows from QR's lower collector-emitter voltage, 1.5 - 1.4021 =
0.0979 V. An output unit at the same base voltage runs hotter by rth x Ic x 0.0979 V,
where rth = 3260 x 4^0.9 = 11352 K/W (the model's rth at Nx = 1). At a fixed
intrinsic base-emitter voltage the collector current rises by
a = (XIS + (EA - Vbe') / Vt) / (NF T) a kelvin. With XIS = 2.3, EA = 1.056 V,
NF = 1.018, Vbe' = 0.873 - 0.028 = 0.845 V and T = 317 K (27 C plus 17 K of
self-heating, Vt = 27.3 mV), a = 0.0311 /K. At 1 mA a unit runs at 44 % of its
IKF (2.25 mA), where the high-injection term takes 0.235 of each change of the
transfer current, so a' = 0.765 a = 0.0238 /K and the effective thermal voltage is
Vt / 0.765 = 35.7 mV. With the emitter resistance (28 ohm, 28 mV at 1 mA) and the
heating that the extra current brings,

   d ln Ic = a' rth Ic dVce / (1 + Ic RE / Vt' - a' rth Ic Vce)
           = 0.2702 /V x 0.0979 V / (1 + 0.785 - 0.405) = 1.917 %

and the Early voltage of 189 V adds 0.0979 / 189 = 0.052 %, so the hand ratio
error is +1.97 %, or -20.1 % for every volt that QR's collector rises.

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
     - +1.97 %
     - +1.8512 %
     - -0.12 points
   * - iout_ma
     - 8 x 0.998012 mA x 1.0197
     - 8.1413 mA
     - 8.1318 mA
     - -0.12 %
   * - bias_pct
     - (XPB 1.002900 + XPA 0.010030 + XNS and XPS2 2 x 0.005015 + MH 0.021908
       + IREF 0.1) mA / 8.1413 mA, with MH the array's 12.835 uA, QR's 1.573 uA
       and XRPD's 7.500 uA
     - 14.062 %
     - 14.080 %
     - +0.13 %
   * - vce_max_v
     - the larger of v(C) = 1.5 V and v(QC)
     - 1.5 V
     - 1.5 V
     - 0
   * - iout_change_pct
     - XPB 0.999606 to 1.005471 mA from ref_mirror with CR at 1.8311 and
       1.8266 V, less XLK (Iqr +0.419 %), and v(QC) up by 2.6 mV (-0.052 points)
     - +0.368 %
     - +0.3427 %
     - -0.025 points

A factor of 2 in any figure, a ratio error of the wrong sign (-1.97 %), IREF
counted twice (15.29 %) or the rail step taken the wrong way round (-0.34 %) would
each land far outside these differences. tests/run.tcl holds the dc and supply
benches to these hand values (within 1 % for iout_ma and bias_pct, 0.5 points for
ratio_dev_pct and 0.1 points for iout_change_pct) on every make test.

Results over corners
--------------------

Every figure in this section comes from ``make char-stage_bias`` on the schematic
of commit ededbfe, run on 2026-12-20 (ngspice 45, one thread a run). It runs
``signoff sim signoff/ankerbias.toml BENCH --schematic`` for dc, supply, pd and
open over the seven corners of the specification at the temperatures and
supplies of each row and the 40 fixed-seed samples at tt, and pdstep at every
corner, -40/27/125 C and 3.0/3.6 V. The signoff run of make test repeats all but
pdstep.

.. list-table:: Worst figure of each row on the schematic
   :header-rows: 1
   :widths: 14 16 18 28

   * - Row
     - Limit
     - Worst figure
     - Where
   * - iout
     - 7.2 to 8.8 mA
     - 8.0069 and 8.3294 mA
     - ss_wcs, 27 C, 3.0 V and ff_bcs, -40 C, 3.6 V
   * - ratio_typ
     - -3 to 3 %
     - +1.8512 %
     - tt
   * - ratio_mc
     - -8 to 8 %
     - -21.84 to +27.99 % (missed)
     - tt, mean +3.08 %, sigma 8.31 %, 40 samples
   * - bias_share
     - at most 15 %
     - 14.648 %
     - fs_bcs, 125 C, 3.6 V
   * - vce_max
     - at most 1.6 V
     - 1.5 V
     - the array at every condition, QR at most 1.4567 V (ss_wcs, 27 C, 3.6 V)
   * - supply
     - -2 to 2 %
     - +0.4647 %
     - ss_wcs, 125 C
   * - power_down
     - at most 5 uA
     - 0.024468 uA
     - ff_bcs, 125 C, 3.6 V
   * - vce_max_vcc_off (project, stretch for now)
     - at most 1.6 V
     - 1.4602 V
     - QR at ss_wcs, 125 C, 3.6 V
   * - ratio_all (stretch)
     - -3 to 3 %
     - +4.2758 % (missed at 18 of 63)
     - ff_bcs, -40 C, 3.0 V
   * - iout_mc (project, stretch)
     - 7.2 to 8.8 mA
     - 6.20 to 10.26 mA (missed)
     - tt, mean 8.227 mA, sigma 0.677 mA, 40 samples
   * - iref_open (stretch)
     - at most 5 uA
     - 0.00073 uA
     - ff_bcs, 125 C
   * - zfeed, loop_pm, startup, zin_b_positive
     -
     - not measured
     - the feed, loop and startup benches come with the next issue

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
     - 2.2714
     - 1.8512
     - 1.8855
     - 1.3902
     - 1.4021
     - 1.3972
   * - ss_wcs
     - 0.94766
     - 0.65647
     - 0.65572
     - 1.4416
     - 1.4554
     - 1.4542
   * - ff_bcs
     - 4.2482
     - 3.5780
     - 3.5943
     - 1.3399
     - 1.3498
     - 1.3409
   * - ss_bcs
     - 1.6669
     - 1.2208
     - 1.3863
     - 1.4395
     - 1.4518
     - 1.4451
   * - ff_wcs
     - 2.4673
     - 2.0282
     - 1.9225
     - 1.3419
     - 1.3533
     - 1.3491
   * - sf_wcs
     - 4.0837
     - 3.4230
     - 3.4714
     - 1.3481
     - 1.3591
     - 1.3523
   * - fs_bcs
     - 1.0924
     - 0.80342
     - 0.80788
     - 1.4326
     - 1.4454
     - 1.4426

The ratio follows QR's collector voltage at about -20 % a volt, as the hand
calculation gives. Z is the source-gate voltage of a PMOS, so the corners with a
fast PMOS (ff and sf) put QR near 1.35 V and the ratio near +3.5 %, and those with
a slow PMOS near 1.45 V and +1 %. That spread, not temperature, is what misses
the stretch row ratio_all. At -40 C the ratio also reads about 0.5 points higher
than at 27 C for nearly the same QC, because the same temperature step between QR
and the array moves the current more at a lower thermal voltage. QC follows IREF
too, since the stack's 5 uA comes from it: the design review measured 1.317 V at
80 uA and 1.459 V at 120 uA.

Headroom
~~~~~~~~

Over the 63 conditions of the dc bench the least source-drain voltage of XPB is
1.0179 V (ss_wcs, -40 C, 3.0 V, CR at 1.9821 V). XMC keeps at least 0.269 V from
drain to source (ff_bcs, 125 C, 3.6 V) and XPS2 at least 0.405 V (ss_wcs, 27 C,
3.0 V). The IREF pin reaches 1.4084 V at most (ss_wcs, 125 C, 3.0 V).

Collector supply off
~~~~~~~~~~~~~~~~~~~~

With C at 0 V, VDD on, PD low and IREF on, the array's base-collector junctions
draw up to 98.3 uA through RF (fs_bcs, 125 C, 3.6 V) and CR rises by up to
0.122 V (ss_wcs, 125 C, 3.6 V). QR's collector moves by 6.8 mV at most, and its
collector-emitter voltage stays between 1.3397 and 1.4602 V over every corner,
-40/27/125 C and 3.0/3.3/3.6 V, against 1.6 V. The row vce_max_vcc_off is met on
the schematic. It stays a stretch row, because the locked pending list has no row
for it, so as a binding row it could not be listed as open for want of the
layout. It turns binding with the layout, in the change that first meets it on
the extracted netlist.

Power-down and IREF open
~~~~~~~~~~~~~~~~~~~~~~~~

With PD at 3.0 V, ipd_ua lies between 0.0027 and 0.0245 uA at 125 C (all corners,
3.0/3.3/3.6 V), mostly leakage into VDD. The IREF pin sits at the rail, v(CR)
below 1.5 uV and v(MB) below 0.7 uV. With the IREF pin open the output draws at
most 0.00073 uA (ff_bcs, 125 C), with v(CR) below 2.2 mV and v(MB) below 43 uV.
Without XLK a first run of the open bench put v(CR) at 1.37 V, v(MB) at 0.55 V and
the output at 0.21 uA at ss_wcs, 27 C, 3.0 V.

Power-down edges
~~~~~~~~~~~~~~~~

Over the 42 runs of pdstep (every corner, -40/27/125 C, 3.0/3.6 V, 10 ns edges),
v(QC) peaks at 1.4801 V after PD falls (ss_wcs, 125 C, 3.6 V), which is its DC
value there. Neither edge lifts the output above its running current by more than
0.2 % (8.3722 mA against 8.356 mA at ff_bcs, -40 C, 3.6 V). The schematic of
commit 68ae88c gave 1.90 V and a 79 mA pulse at tt, 27 C, 3.3 V in the same deck,
and the design review's own decks gave up to 2.08 V with 0.24 mA in QR.

Mismatch
~~~~~~~~

The 40 samples at tt, 27 C and 3.3 V (fixed seeds 1 to 40) give, from
bench/sample_stats.awk over the run logs:

.. list-table::
   :header-rows: 1
   :widths: 14 10 10 12 12

   * - Figure
     - Mean
     - Sigma
     - Mean - 3 sigma
     - Mean + 3 sigma
   * - ratio_dev_pct
     - 3.0780
     - 8.3052
     - -21.838
     - 27.994
   * - iout_ma
     - 8.2274
     - 0.67701
     - 6.1964
     - 10.258
   * - iqr_ma
     - 0.99762
     - 0.0082679
     - 0.97282
     - 1.0224
   * - v(QC) (V)
     - 1.4013
     - 0.0066335
     - 1.3814
     - 1.4212

The MOS chain alone (iqr_ma) stays within -2.49 and +2.48 % of its mean at
3 sigma, inside the 3 % that design review finding 10 gives it. The cascode stack
moves QR's collector by 6.6 mV at one sigma, about 0.13 % of ratio. The npn
mirror's own spread (the kit's 10 % area factor on each instance, with no
emitter degeneration yet) is nearly all of the ratio's sigma, so ratio_mc and
iout_mc miss until the mismatch study adds degeneration. The schematic writes the
MOS mirrors with m, and each such instance draws one mismatch for all its units,
so the MOS figures are an estimate until the extracted netlist gives every finger
its own.

Not run
-------

- No layout, so no figure here is after extraction. The ratio rows still judge an
  ideal emitter return.
- No feed, loop or startup bench. The loop is not compensated. pdstep is the only
  transient, with 10 ns edges, no mismatch and no fast VDD ramp in the committed
  benches (the design review ran ramps of 0.1 and 10 us by hand).
- The state with VDD off and C at 1.5 V has no committed bench. The design review
  ran it by hand at 125 C (0.73 nA).
- The bench's IREF is ideal in dc, supply and open. Only pd and pdstep model the
  reference's compliance.
- The antenna diode on PD is not in the schematic. It comes with the layout. A
  trial with the kit's dantenna on PD stopped the pdstep transient at the PD edge
  with "timestep too small" in the diode's internal node.

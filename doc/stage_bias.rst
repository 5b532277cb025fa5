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
   * - XCC
     - loop compensation, CR to QR's base
     - cap_cmim of 20 x 20 um (0.60 pF)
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
deck). The crossover moves to 22 to 30 MHz, below MB's pole, and the
margin rises to 66 to 76 degrees over every corner (section Reference loop
below). XCC's right-half-plane zero, QR's transconductance over XCC, lies near
10 GHz.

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

The dc, supply, feed, loop and loopstep benches start the operating point with
CR at 1.8 V (a nodeset). Once XCC was added, the supply bench's first operating
point at ff_wcs, -40 C failed with NaN in QR's thermal node. The same deck
converged with XCC placed last in the netlist, so the failure depends on the
order of the netlist, and an extracted netlist may meet it anywhere.

The startup transient runs with a 2 ns maximum step, and the deck fails a run
that takes more than 20000 time points, so its length is bounded by a count. Each
run takes about 1620 points.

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

The tables of this section come from ``make char-stage_bias`` on the schematic
of commit ededbfe, run on 2026-12-20 (ngspice 45, one thread a run). It runs
``signoff sim signoff/ankerbias.toml BENCH --schematic`` for dc, supply, pd and
open over the seven corners of the specification at the temperatures and
supplies of each row and the 40 fixed-seed samples at tt, and pdstep at every
corner, -40/27/125 C and 3.0/3.6 V. The same target on the schematic of commit
1a365d2, which adds XCC and the feed, loop, startup and loopstep benches, gave the
same worst figures for the dc, supply, pd and open rows (supply +0.4648 %, ratio
+1.8512 % at tt, pdstep's v(QC) at most 1.4794 V). Only the mismatch rows moved,
for the reason given in section Mismatch, and the summary below gives them and
the new rows from that run. The signoff run of make test repeats all but pdstep
and loopstep.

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
     - -23.25 to +29.33 % (missed)
     - tt, mean +3.04 %, sigma 8.76 %, 40 samples (1a365d2)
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
   * - zfeed
     - at least 100 ohm
     - 272.41 ohm
     - ff_bcs, -40 C (1a365d2)
   * - loop_pm
     - at least 45 degrees
     - 65.94 degrees
     - ff_bcs, -40 C, 3.6 V (1a365d2)
   * - startup (stretch)
     - at most 1 us
     - 0.4581 us
     - ss_wcs, 125 C (1a365d2)
   * - zin_b_positive (project, stretch)
     - at least 0 ohm
     - 8.882 ohm
     - sf_wcs, -40 C, at 100 GHz (1a365d2)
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
     - 6.07 to 10.38 mA (missed)
     - tt, mean 8.225 mA, sigma 0.717 mA, 40 samples (1a365d2)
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

Reference loop
~~~~~~~~~~~~~~

The loop bench at every corner, -40/27/125 C and 3.0/3.6 V (make char-stage_bias
on the schematic of commit 1a365d2):

.. list-table::
   :header-rows: 1
   :widths: 12 18 18 18

   * - Corner
     - Phase margin (degrees)
     - Crossover (MHz)
     - Loop gain at 1 kHz (dB)
   * - tt
     - 67.03 to 72.86
     - 24.5 to 26.0
     - 59.1 to 72.4
   * - ss_wcs
     - 68.45 to 75.61
     - 22.0 to 23.5
     - 50.7 to 68.1
   * - ff_bcs
     - 65.94 to 70.64
     - 27.8 to 30.2
     - 68.9 to 78.0
   * - ss_bcs
     - 66.15 to 71.07
     - 24.1 to 26.3
     - 58.7 to 74.9
   * - ff_wcs
     - 68.36 to 75.33
     - 25.1 to 26.8
     - 55.9 to 68.8
   * - sf_wcs
     - 66.77 to 71.47
     - 22.8 to 24.2
     - 64.2 to 78.0
   * - fs_bcs
     - 67.79 to 74.74
     - 25.9 to 27.9
     - 54.3 to 69.0

The least margin is 65.94 degrees at ff_bcs, -40 C, 3.6 V, and every corner has
its least at -40 C and 3.6 V. The same bench on the uncompensated netlist of
commit ad5ca4b gave 20.28 to 27.83 degrees at 360 to 436 MHz.

.. image:: stage_bias_loop.svg

doc/stage_bias_loop.svg is drawn by doc/plot_loop.py from the loop gains that
the loop test of tests/run.tcl writes at tt, 27 C, 3.3 V, with and without XCC.

QR heats with its own collector-emitter voltage, and the loop feels it below
about 10 MHz. CR moves QR's collector a little through XMC, QR's temperature
follows its dissipation, and its current follows its temperature. This is the
step in the gain between 1 and 10 MHz. At ff_bcs, 125 C, 3.6 V, where XMC runs
0.03 V above its saturation voltage, the path outweighs the loop below about
50 kHz, and the loop gain there turns negative (about -4000) with an open-loop
pole in the right half-plane. The closed loop encircles it once and is stable, and above that
pole the gain is that of the other conditions. The bench therefore reads no sign
at low frequency, and the margin is taken with the phase brought into -180 to
180 degrees.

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
tt, 27 C, 3.3 V. One run of the test at commit 1a365d2 gave:

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20

   * - Figure
     - Without XCC
     - With XCC
     - Tolerance of the test
   * - Margin and crossover, loop bench
     - 22.52 degrees, 387.3 MHz
     - 69.63 degrees, 25.98 MHz
     -
   * - Ringing, second order
     - 394.9 MHz, 0.279 a period
     - 1.64 % overshoot
     -
   * - Ringing at CR, transient
     - 377.4 MHz, 0.289 a period
     - 0 % overshoot
     - 10 % on frequency, 0.08 on decay, 5 points on overshoot

The uncompensated loop rings as its margin predicts. A margin read with the wrong
sense would be negative, and the second-order prediction then has no damping, so
the test fails. The compensated response falls to its final value without
crossing it, as 70 degrees predicts within the test's 5 points.

Base feed
~~~~~~~~~

The feed bench at every corner and -40/27/125 C (make char-stage_bias on the
schematic of commit 1a365d2):

.. list-table::
   :header-rows: 1
   :widths: 12 22 22

   * - Corner
     - zfeed_ohm, -40/27/125 C
     - rin_b_min_ohm, -40/27/125 C
   * - tt
     - 298.47, 298.78, 300.92
     - 9.969, 10.349, 10.983
   * - ss_wcs
     - 324.51, 325.07, 327.75
     - 10.737, 11.251, 12.040
   * - ff_bcs
     - 272.41, 272.46, 274.07
     - 9.255, 9.539, 10.057
   * - ss_bcs
     - 272.41, 272.47, 274.07
     - 9.296, 9.579, 10.095
   * - ff_wcs
     - 324.51, 325.06, 327.74
     - 10.717, 11.232, 12.022
   * - sf_wcs
     - 324.50, 325.06, 327.74
     - 8.882, 9.209, 9.758
   * - fs_bcs
     - 272.42, 272.47, 274.08
     - 11.030, 11.484, 12.222

zfeed follows the rppd sheet resistance of the res corner (234, 260 and 286 ohm
per square) and stays above 272 ohm against the 100 ohm row. The least real part
at B lies at 100 GHz, where the array's own base resistance is left, and is
positive everywhere. The array has no emitter resistors or bypass yet, so this is
the figure the mismatch study must keep positive.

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
on the schematic of commit 1a365d2, and printed:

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
schematic of commit 1a365d2):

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
     - 1.4059, 1.4183
   * - ss_wcs
     - 0.361
     - 0.458
     - 1.4558, 1.4762
   * - ff_bcs
     - 0.353
     - 0.446
     - 1.3569, 1.3599
   * - ss_bcs
     - 0.359
     - 0.455
     - 1.4513, 1.4590
   * - ff_wcs
     - 0.354
     - 0.449
     - 1.3617, 1.3769
   * - sf_wcs
     - 0.358
     - 0.453
     - 1.3622, 1.3710
   * - fs_bcs
     - 0.355
     - 0.450
     - 1.4496, 1.4667

Every start-up settles within 0.458 us against the stretch row's 1 us. With the
0.1 us VDD ramp QR stays within 1.4762 V, and the output never rises more than
0.003 % above its final value. The netlist without XCC gave 0.351 to 0.453 us in
the same deck, so the compensation costs at most 0.005 us.

The start-up is set by the PMOS gate PG, not by the loop. At tt, 27 C, PG carries
1.38 pF (XPB's 1.343 pF, XPA's 13 fF and the rest) and is discharged by XNB's
10 uA. PG must first fall by |Vth| = 0.69 V before XPB conducts, which takes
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
of commit 1a365d2:

.. list-table::
   :header-rows: 1
   :widths: 14 10 10 12 12

   * - Figure
     - Mean
     - Sigma
     - Mean - 3 sigma
     - Mean + 3 sigma
   * - ratio_dev_pct
     - 3.0398
     - 8.7648
     - -23.255
     - 29.334
   * - iout_ma
     - 8.2248
     - 0.71680
     - 6.0744
     - 10.375
   * - iqr_ma
     - 0.99762
     - 0.0082679
     - 0.97282
     - 1.0224
   * - v(QC) (V)
     - 1.4013
     - 0.0066157
     - 1.3814
     - 1.4211

XCC sits ahead of the array in the netlist and draws its own sample, so every
device after it draws other numbers than in the run of commit ededbfe (mean
+3.08 % and sigma 8.31 % for the ratio then). The difference between the two is
the spread of a 40-sample estimate.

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
- No transient runs with mismatch. The loop's margin and the start-up have no
  mismatch samples, and the second method ran at tt, 27 C, 3.3 V only.
- The loop bench reads one break at MH's gate. The margin of the Miller loop
  around QR (CR to BR through XCC) was not read on its own, and no gain margin is
  printed.
- The VDD ramp of the startup bench is 0.1 us only. The design review's 10 us
  ramp was run by hand.
- The feed bench has no stray capacitance on BIAS or B. The layout's extraction
  brings it.
- The state with VDD off and C at 1.5 V has no committed bench. The design review
  ran it by hand at 125 C (0.73 nA).
- The bench's IREF is ideal in dc, supply, open, feed, loop and loopstep. Only pd,
  pdstep and startup model the reference's compliance.
- The antenna diode on PD is not in the schematic. It comes with the layout. A
  trial with the kit's dantenna on PD stopped the pdstep transient at the PD edge
  with "timestep too small" in the diode's internal node.

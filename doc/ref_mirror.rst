ref_mirror
==========

ref_mirror is the MOS half of the stage bias cell. It takes the 100 uA reference
sunk into IREF and sources 1.0 mA from VDD out of OUT in two stages. An
sg13_hv_nmos stage mirrors IREF at 2:20 into the internal node PG, and an
sg13_hv_pmos stage mirrors the 10 uA of PG at 100:1 out of OUT. In the stage bias
cell OUT drives the node CR, which sits between 1.9 and 2.1 V. The schematic is
netlist/ref_mirror.spice.

Design
------

.. list-table:: Ports
   :header-rows: 1
   :widths: 10 40

   * - Port
     - Use
   * - IREF
     - 100 uA reference input, sunk into the NMOS diode
   * - OUT
     - 1.0 mA output, sourced from VDD
   * - VDD
     - supply, 3.0 to 3.6 V
   * - GND
     - ground and NMOS bulk

Every device is a single-finger unit, so each ratio is set by the unit count
alone.

.. list-table:: Devices
   :header-rows: 1
   :widths: 8 18 10 6 8 8 10

   * - Instance
     - Role
     - Unit W/L (um)
     - Units
     - Drain
     - Gate
     - Source, bulk
   * - XNA
     - NMOS diode
     - 2/8
     - 20
     - IREF
     - IREF
     - GND
   * - XNB
     - NMOS output
     - 2/8
     - 2
     - PG
     - IREF
     - GND
   * - XNDA
     - NMOS dummies
     - 2/8
     - 8
     - IREF
     - GND
     - GND
   * - XNDB
     - NMOS dummies
     - 2/8
     - 2
     - PG
     - GND
     - GND
   * - XPA
     - PMOS diode
     - 2/2
     - 1
     - PG
     - PG
     - VDD
   * - XPB
     - PMOS output
     - 2/2
     - 100
     - OUT
     - PG
     - VDD
   * - XPDB
     - PMOS dummies
     - 2/2
     - 6
     - OUT
     - VDD
     - VDD
   * - XPDA
     - PMOS dummy
     - 2/2
     - 1
     - PG
     - VDD
     - VDD

Layout
------

.. image:: ref_mirror.png

doc/ref_mirror.png is drawn by doc/plot_layout.py (KLayout) from the layout that
cells/ref_mirror.tcl builds (``klayout -zz -r doc/plot_layout.py -rd cell=ref_mirror``,
run on the layout of this commit). The NMOS array is below, the PMOS array in its
NWell above. Activ is green, GatPoly red, Metal1 blue, Metal2 orange and the
Metal3 straps violet.

Each stage is a common-centroid array of its units with dummies, drawn by
mos_mirror (lib/mos_mirror.tcl) in its own ring, the NMOS array in a ptap ring on
GND and the PMOS array in an ntap ring and NWell on VDD. The NMOS array has four
rows, ``D A A A A A A D``, ``D A A A D B A D``, ``D A B D A A A D`` and
``D A A A A A A D`` (A for XNA, B for XNB, D for a dummy), so the two output units
sit crosswise about the centre. The PMOS array has four rows of 28 gates, as long
as the NMOS rows. The first and last rows hold 26 output units between two
dummies. The second holds 11 output units, a dummy, the diode unit and 13 output
units, and the third two sets of 12 with two dummies between them. The diode unit
XPA sits in the second row, half a finger left of the middle, so it is 1.2 um to
the left of the output's centroid and 1.76 um below it (half the distance between
the second and third rows).

Each row carries its own wiring over or beside its gates:

- a Metal1 source rail on one side of the diffusion joins every source strip and
  every dummy gate, and runs on into the ring at both ends;
- a Metal1 gate rail on the other side joins the gate contacts;
- the drain buses run on Metal2 over the diffusion, one a drain net;
- every other row is flipped, so neighbouring rows share a source rail or a gate
  rail;
- one Metal3 strap a net crosses all rows at the middle of the array and lands on
  its rails and buses.

The straps are 1.5 um wide for OUT and VDD, which carry the output's 1.1 mA at
the iout row's limit within the kit's Metal3 limit halved for 125 C, and 1.0 um
for PG. In the NMOS array GND and IREF take 1.5 um too, so that the two PG straps
stand at the same x.

PG runs straight up on Metal3 from the NMOS strap to the PMOS strap, which stand
at the same x. Nothing is drawn above Metal3, so Metal4 to TopMetal1 are free for
the decoupling XCD and the compensation XCC of the stage bias cell. The footprint
is 71.4 x 35.6 um. XCD (8 units of 13 x 13 um, 52 x 26 um as in the decap cell)
fits over it. The 400 um2 of XCC then fits in the 19 um beside XCD if it is drawn
about 16 x 25 um rather than 20 x 20 um. That arrangement is not drawn yet.

The sign-off run gives the cell 2539.7 um2, against 4931 um2 as first drawn with
the buses beside the gates. The gate area is 960 um2 (32 NMOS gates of 16 um2 and
112 PMOS gates of 4 um2, dummies included). The rest is spacing: 1.52 um between
rows that share a source rail, 1.14 um where they share a gate rail, 1.06 um
outside the outer rows, and 1.6 um for each ring with its clearance.

The cell's entry in signoff/ankerbias.toml sets ``parasitics = "rc"``, so the
extracted netlist that the bench simulates carries the resistance of the rails,
buses and straps as well as their capacitance.

Testbench
---------

bench/ref_mirror.sp is the bench ref_mirror in signoff/ankerbias.toml, run with
``signoff sim``. VDD comes from ``{vdd}``. IREF is an ideal ``{iref}`` source
(100 uA at every corner) fed from its own bench supply, so the current of the VDD
source is the cell's alone, and a 0 V source in series measures it. OUT is held by
a voltage source. The deck solves three operating points in turn: OUT at 1.9 V,
OUT at 2.1 V, and OUT at 1.9 V with the rail stepped to 3.0 V and then 3.6 V. The
last pair ignores the corner's own VDD.

.. list-table:: Figures
   :header-rows: 1
   :widths: 16 40

   * - Figure
     - Meaning
   * - iout_1v9_ma, iout_2v1_ma
     - current out of OUT with OUT at 1.9 V and at 2.1 V
   * - ratio_dev_pct
     - 100 (Iout / (10 IREF) - 1) with OUT at 1.9 V (ratio_dev_2v1_pct at 2.1 V)
   * - ibranch_ua
     - current of the PG branch, the VDD current less the output current, OUT at 1.9 V
   * - nmos_dev_pct
     - 100 (Ibranch / (IREF / 10) - 1), the NMOS stage alone
   * - pmos_dev_pct
     - 100 (Iout / (100 Ibranch) - 1), the PMOS stage alone
   * - v_iref_v, v_pg_v
     - voltages of IREF and of the inner net PG (probed as ``v(xdut.pg)``), OUT at 1.9 V
   * - iout_3v0_ma, iout_3v6_ma
     - output current with the rail at 3.0 V and at 3.6 V, OUT at 1.9 V
   * - iout_change_pct
     - 100 (iout_3v6_ma / iout_3v0_ma - 1)

Note that ibranch_ua also holds the leakage of the PMOS dummies, which is
negligible here.

Results
-------

Every figure in this section comes from ``make char-ref_mirror`` on the extracted
netlist (Magic's extraction with wiring resistance and capacitance, as the
sign-off run makes it), run on 2026-12-20 with the layout of this commit (ngspice
45, the kit under /opt/pdk, one thread for each ngspice run, ``reltol=1e-4`` from
signoff/ankerbias.toml). It took 173 s with 4 jobs and ran these commands:

- ``signoff sim signoff/ankerbias.toml ref_mirror -j 4 --at temp=-40,27,125 --at vdd=3.0,3.3,3.6 --out build/char/ref_mirror_corners``
- ``signoff sim signoff/ankerbias.toml ref_mirror -j 4 --corner tt --samples 40 --out build/char/ref_mirror_mc``
- ``awk -f bench/sample_stats.awk build/char/ref_mirror_mc/spec/ref_mirror/tt_sample_*/run.log``
- ``signoff sim signoff/ankerbias.toml ref_mirror -j 4 --corner tt --samples 300 --out build/char/ref_mirror_mc300``, and the same awk line on its run logs

The printed tables are in build/char/ref_mirror_corners.txt, ref_mirror_mc.txt,
ref_mirror_mc_stats.txt, ref_mirror_mc300.txt and ref_mirror_mc300_stats.txt. The
first command covers the seven corners of signoff/ankerbias.limits.toml with their
temperature and VDD replaced by the ``--at`` values. ss_wcs and ss_bcs give the
same figures, as do ff_bcs and ff_wcs, because those pairs differ only in the
resistor, capacitor and HBT corners and the cell holds none of these devices.

The straps of OUT, VDD, IREF and GND were widened to 1.5 um after these runs
(section Layout). The first command, repeated with 1 job on the layout of commit
15b8ec9, moves iout_1v9_ma and iout_2v1_ma by 0 to -0.0001 mA, ratio_dev_pct by
-0.005 to -0.011 points and iout_change_pct by less than 0.002 points at every
condition, so the tables below keep the earlier figures. The mismatch runs were
not repeated, because a shift of 0.01 points is small against the sigma of
0.77 %.

What moved against the cell as first drawn (the run of 2026-12-19, with
``reltol=1e-3`` and no wire resistance):

- Wire resistance lowers the output current by about 0.07 %, nearly all of it in
  the PMOS stage (see Wiring resistance below).
- The tighter ``reltol`` alone moves nmos_dev_pct by up to 0.02 points. The first
  layout, extracted and simulated with today's options, gives nmos_dev_pct = 0.31133
  at tt, 27 C and 3.3 V against 0.31199 for the repacked layout without wire
  resistance, so the new rows and dummies change the DC figures by less than
  0.001 points.
- The 300-sample sigma of ratio_dev_pct is 0.766 % against 0.788 %. Each finger
  draws its own mismatch in the order of the extracted netlist, which the new
  layout changed, so this is the same spread drawn again.

Output current
~~~~~~~~~~~~~~

Output current in mA with OUT at 1.9 V (iout_1v9_ma):

======  =========  =========  =========  =========
Corner  Temp. (C)  VDD 3.0 V  VDD 3.3 V  VDD 3.6 V
======  =========  =========  =========  =========
tt      -40        0.99932    1.0025     1.0051
tt      27         0.9986     1.0019     1.0044
tt      125        0.99738    1.0011     1.0036
ss_wcs  -40        0.99817    1.0014     1.004
ss_wcs  27         0.99747    1.0008     1.0034
ss_wcs  125        0.99622    1          1.0026
ff_bcs  -40        1.0005     1.0037     1.0063
ff_bcs  27         0.99978    1.003      1.0055
ff_bcs  125        0.99857    1.0021     1.0046
ss_bcs  -40        0.99817    1.0014     1.004
ss_bcs  27         0.99747    1.0008     1.0034
ss_bcs  125        0.99622    1          1.0026
ff_wcs  -40        1.0005     1.0037     1.0063
ff_wcs  27         0.99978    1.003      1.0055
ff_wcs  125        0.99857    1.0021     1.0046
sf_wcs  -40        0.99944    1.0026     1.0052
sf_wcs  27         0.99874    1.002      1.0045
sf_wcs  125        0.99758    1.0012     1.0037
fs_bcs  -40        0.99921    1.0025     1.0051
fs_bcs  27         0.99846    1.0018     1.0044
fs_bcs  125        0.99719    1.001      1.0035
======  =========  =========  =========  =========

Output current in mA with OUT at 2.1 V (iout_2v1_ma):

======  =========  =========  =========  =========
Corner  Temp. (C)  VDD 3.0 V  VDD 3.3 V  VDD 3.6 V
======  =========  =========  =========  =========
tt      -40        0.99757    1.0015     1.0043
tt      27         0.99638    1.0008     1.0036
tt      125        0.99371    0.99966    1.0027
ss_wcs  -40        0.99637    1.0004     1.0032
ss_wcs  27         0.99516    0.99968    1.0026
ss_wcs  125        0.9923     0.9986     1.0017
ff_bcs  -40        0.99881    1.0027     1.0055
ff_bcs  27         0.99763    1.0019     1.0047
ff_bcs  125        0.9951     1.0008     1.0037
ss_bcs  -40        0.99637    1.0004     1.0032
ss_bcs  27         0.99516    0.99968    1.0026
ss_bcs  125        0.9923     0.9986     1.0017
ff_wcs  -40        0.99881    1.0027     1.0055
ff_wcs  27         0.99763    1.0019     1.0047
ff_wcs  125        0.9951     1.0008     1.0037
sf_wcs  -40        0.9977     1.0016     1.0044
sf_wcs  27         0.99657    1.0008     1.0037
sf_wcs  125        0.99401    0.9998     1.0028
fs_bcs  -40        0.99743    1.0014     1.0043
fs_bcs  27         0.9962     1.0007     1.0036
fs_bcs  125        0.99339    0.99954    1.0026
======  =========  =========  =========  =========

Over every corner, temperature, supply and OUT voltage the output current stays
between 0.9923 and 1.0063 mA. Moving OUT from 1.9 to 2.1 V lowers it by 0.39 % at
most (ss_wcs and ss_bcs at 125 C and VDD 3.0 V, 0.99622 to 0.9923 mA), where XPB
has 0.9 V across it. The output conductance rises as the headroom falls, but no
corner leaves saturation.

Supply change
~~~~~~~~~~~~~

Output current change in % from VDD = 3.0 V to 3.6 V with OUT at 1.9 V
(iout_change_pct). The figure does not depend on the ``--at`` VDD, because the
deck steps the rail itself.

======  =======  =======  =======
Corner  -40 C    27 C     125 C
======  =======  =======  =======
tt      0.58123  0.58346  0.62115
ss_wcs  0.5873   0.59311  0.64025
ff_bcs  0.57765  0.5766   0.60652
ss_bcs  0.5873   0.59311  0.64025
ff_wcs  0.57765  0.5766   0.60652
sf_wcs  0.57275  0.57416  0.60917
fs_bcs  0.59055  0.5937   0.63439
======  =======  =======  =======

Both stages take part. PG follows VDD, so XNB's drain rises with the rail, and
XPB's source-drain voltage rises with it too. At tt and 27 C, nmos_dev_pct moves
from 0.16215 to 0.43025 % and pmos_dev_pct from -0.30162 to 0.012391 % between
3.0 and 3.6 V.

Ratio error
~~~~~~~~~~~

Ratio error in % against 1:10 overall with OUT at 1.9 V (ratio_dev_pct), and each
stage's own error at 3.3 V (nmos_dev_pct, pmos_dev_pct):

======  =========  ==========  =========  =========  ===========  ===========
Corner  Temp. (C)  VDD 3.0 V   VDD 3.3 V  VDD 3.6 V  NMOS, 3.3 V  PMOS, 3.3 V
======  =========  ==========  =========  =========  ===========  ===========
tt      -40        -0.068115   0.25481    0.51272    0.35888      -0.1037
tt      27         -0.13995    0.19058    0.44269    0.3063       -0.11537
tt      125        -0.2619     0.10662    0.35762    0.24132      -0.13437
ss_wcs  -40        -0.18331    0.14423    0.40292    0.27786      -0.13326
ss_wcs  27         -0.25282    0.084692   0.33879    0.23136      -0.14632
ss_wcs  125        -0.37848    0.0041223  0.25934    0.17344      -0.16903
ff_bcs  -40        0.052569    0.37216    0.63052    0.44568      -0.0732
ff_bcs  27         -0.022461   0.30276    0.55401    0.38652      -0.08344
ff_bcs  125        -0.14266    0.21496    0.46299    0.31397      -0.098696
ss_bcs  -40        -0.18331    0.14423    0.40292    0.27786      -0.13326
ss_bcs  27         -0.25282    0.084692   0.33879    0.23136      -0.14632
ss_bcs  125        -0.37848    0.0041223  0.25934    0.17344      -0.16903
ff_wcs  -40        0.052569    0.37216    0.63052    0.44568      -0.0732
ff_wcs  27         -0.022461   0.30276    0.55401    0.38652      -0.08344
ff_wcs  125        -0.14266    0.21496    0.46299    0.31397      -0.098696
sf_wcs  -40        -0.056341   0.26138    0.51609    0.35024      -0.088548
sf_wcs  27         -0.12563    0.19911    0.44781    0.29891      -0.099504
sf_wcs  125        -0.24244    0.11812    0.36526    0.23503      -0.11664
fs_bcs  -40        -0.079164   0.24945    0.51092    0.36863      -0.11874
fs_bcs  27         -0.15368    0.18324    0.43911    0.31477      -0.13112
fs_bcs  125        -0.28103    0.096342   0.35158    0.24872      -0.152
======  =========  ==========  =========  =========  ===========  ===========

The overall error lies between -0.37848 and 0.63052 %. The NMOS stage always reads
high, because XNB's drain (PG, 1.3953 to 2.2175 V) sits above XNA's (IREF, 1.1729
to 1.3493 V).

Mismatch
~~~~~~~~

Both runs are at tt, 27 C and VDD 3.3 V with the kit's ``mos_tt_mismatch``
libraries and OUT at 1.9 V, one fixed seed a sample (1 to 40, and 1 to 300). The
means and sigmas (with n - 1) are from ref_mirror_mc_stats.txt and
ref_mirror_mc300_stats.txt, which bench/sample_stats.awk computes from the run
logs. The sigmas that ``signoff sim`` prints itself agree (0.00718 mA and
0.046 uA for 40 samples, 0.00766 mA and 0.044 uA for 300).

.. list-table:: Mismatch, 40 samples
   :header-rows: 1
   :widths: 14 10 10 10 10 10 10

   * - Figure
     - Mean
     - Sigma
     - Mean - 3 sigma
     - Mean + 3 sigma
     - Least
     - Greatest
   * - iout_1v9_ma
     - 1.00308
     - 0.00717935
     - 0.981545
     - 1.02462
     - 0.991147
     - 1.02148
   * - ibranch_ua
     - 10.0345
     - 0.0459544
     - 9.89667
     - 10.1724
     - 9.92527
     - 10.1128
   * - ratio_dev_pct
     - 0.308347
     - 0.717935
     - -1.84546
     - 2.46215
     - -0.885303
     - 2.14787
   * - nmos_dev_pct
     - 0.345351
     - 0.459544
     - -1.03328
     - 1.72398
     - -0.747265
     - 1.12807
   * - pmos_dev_pct
     - -0.0364747
     - 0.619042
     - -1.8936
     - 1.82065
     - -1.23614
     - 1.32352

.. list-table:: Mismatch, 300 samples
   :header-rows: 1
   :widths: 14 10 10 10 10 10 10

   * - Figure
     - Mean
     - Sigma
     - Mean - 3 sigma
     - Mean + 3 sigma
     - Least
     - Greatest
   * - iout_1v9_ma
     - 1.00204
     - 0.0076556
     - 0.979075
     - 1.02501
     - 0.978552
     - 1.02148
   * - ibranch_ua
     - 10.0292
     - 0.0439995
     - 9.89723
     - 10.1612
     - 9.90814
     - 10.1464
   * - ratio_dev_pct
     - 0.204182
     - 0.76556
     - -2.0925
     - 2.50086
     - -2.14475
     - 2.14787
   * - nmos_dev_pct
     - 0.292271
     - 0.439995
     - -1.02771
     - 1.61225
     - -0.918636
     - 1.46433
   * - pmos_dev_pct
     - -0.0878346
     - 0.624184
     - -1.96039
     - 1.78472
     - -2.14331
     - 1.46471

Over 300 samples the output current stays within -2.09 and +2.50 % of 1.0 mA at
mean and 3 sigma, inside the 3 % that the plan gives the MOS chain (the stretch
row iout_mc holds the whole cell's output current). The margin is about 0.5 %.
The unit sizes are those of the first layout, because the margin leaves no room
to shrink them. The PMOS stage has the larger sigma (0.624 against 0.440 %), as
its diode is a single 2/2 um unit. Every finger is its own instance in the
extracted netlist, so each unit draws its own mismatch, as on silicon.

The 40-sample figures are a rough estimate only. A sigma from 40 samples is good
to about 11 % of itself, and the draw a device gets follows its place in the
extracted netlist. The schematic, where each device is one instance with m units
and draws one mismatch for all of them, gave 0.837 % on ratio_dev_pct in the run
of 2026-12-19, so we take the extracted figures.

Wiring resistance
~~~~~~~~~~~~~~~~~

The source rails are Metal1 along 67.6 um rows, and each PMOS rail carries up to
0.49 mA. A drop along the rail lowers the source-gate voltage of the output units
that sit far from the VDD strap, while the diode XPA sits next to it.

By hand, at tt, 27 C and 3.3 V: the rail shared by the second and third PMOS rows
carries 48 output units and the diode, 0.49 mA, fed from the VDD strap at the
middle. Each half is 33.8 um of 0.6 um Metal1 at 0.110 ohm/sq (the kit's
extraction value), 6.2 ohm, with 0.245 mA spread evenly along it, so its units
sit 0.245 mA x 6.2 ohm / 3 = 0.51 mV low on average. The outer rails carry 26
units each, 0.27 mV. Over the 100 output units the mean drop is
(48 x 0.51 + 52 x 0.27) / 100 = 0.38 mV. A 2/2 um unit at 10 uA has
gm/Id = 2.33 /V (a dc sweep of one sg13_hv_pmos at 1.4887 V source-gate and
1.8113 V drain, tt, 27 C), so the output current falls by
2.33 x 0.38 mV = 0.09 %. The ring ties the rails' ends together, and the strips
and dummy pads widen the rails, so the drop is somewhat less than this.

The extracted netlist at the same point gave iout_1v9_ma = 1.0019 mA and
pmos_dev_pct = -0.11537 with wire resistance, and 1.0026 mA and -0.055821 with
the cell's entry set to ``parasitics = "c"`` (the same ``signoff sim`` command at
``--corner tt --at temp=27 --at vdd=3.3``, run on 2026-12-20 on this layout). The
simulated change is -0.07 % in the output current and -0.06 points in the PMOS
stage, against -0.09 % by hand. The NMOS stage carries 0.1 mA and moves by 0.006
points.

Hand calculation
----------------

We check the bench at tt, 27 C, VDD 3.3 V and OUT at 1.9 V. With ideal devices

   Iout = IREF x (2 / 20) x (100 / 1) = 100 uA x 0.1 x 100 = 1.0 mA

The two devices of each stage see different drain voltages. The hand calculation
models the devices alone, so it is held to the schematic, which has no wiring.
At this point ``signoff sim signoff/ankerbias.toml ref_mirror --schematic --corner
tt --at temp=27 --at vdd=3.3`` (run on 2026-12-20) printed v_iref_v = 1.2495,
v_pg_v = 1.8146 and iout_1v9_ma = 1.0025.

.. list-table:: Drain voltages
   :header-rows: 1
   :widths: 10 30

   * - Device
     - Drain to source (V)
   * - XNA
     - v(IREF) = 1.2495
   * - XNB
     - v(PG) = 1.8146
   * - XPA
     - 3.3 - 1.8146 = 1.4854 (source to drain)
   * - XPB
     - 3.3 - 1.9 = 1.4 (source to drain)

Each stage's channel-length modulation comes from bench/ref_mirror_lambda.sp. It
sweeps the drain of the stage's output device (2 units of 2/8 um, and 100 units of
2/2 um) while the gate is held by the stage's own diode at the nominal current
(XNA at 100 uA, XPA at 10 uA), with the kit's ``mos_tt`` libraries at 27 C. At the
output device's drain voltage it prints lambda = gds / (ID - gds VDS), the slope
of ID = I0 (1 + lambda VDS). It was run on 2026-12-20 with

.. code-block:: sh

   mkdir -p build/lambda
   cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/lambda/
   cd build/lambda && PDK=ihp-sg13g2 ngspice -b ../../bench/ref_mirror_lambda.sp > ref_mirror_lambda.txt

and printed lambda_n_per_v = 4.353472e-03 with id_nb_ua = 1.002950e+01 (XNB at
1.8146 V), and lambda_p_per_v = 5.023700e-03 with id_pb_ma = 9.995994e-01 (XPB at
1.4 V).

Each stage scales by (1 + lambda V_out) / (1 + lambda V_diode):

- NMOS stage: (1 + 0.0043535 x 1.8146) / (1 + 0.0043535 x 1.2495) = 1.007900 / 1.005440 = 1.002447, or +0.245 %
- PMOS stage: (1 + 0.0050237 x 1.4) / (1 + 0.0050237 x 1.4854) = 1.007033 / 1.007462 = 0.999574, or -0.043 %
- Iout = 1.0 mA x 1.002447 x 0.999574 = 1.00202 mA

The bench printed iout_1v9_ma = 1.0025, so the hand figure is 0.05 % low. Stage by
stage it gives +0.245 % against nmos_dev_pct = 0.29567 and -0.043 % against
pmos_dev_pct = -0.041317. A factor of 2 would show as 100 % and a stage ratio
taken upside down (1:10 as 10:1) as a factor of 100, so the ratios and units of
the netlist and the bench agree.

The 0.05 % left over is in the NMOS stage, whose lambda is not constant. The same
sweep gives lambda_n_diode_per_v = 6.528797e-03 at XNA's drain voltage
(1.2495 V), so a single slope taken at XNB's drain underestimates the correction.
The mean of the two (0.0054411) would give 1.003054, or +0.305 %.

Not run
-------

- No spec row reads the bench yet, so ``signoff run`` does not judge these figures.
- IREF is an ideal source in the bench, so the compliance of the real reference at
  IREF (1.1729 to 1.3493 V above GND) is not tested here.
- No ac, noise or transient run has been made of ref_mirror.
- The arrangement of XCD and XCC over the cell is estimated above, not drawn.

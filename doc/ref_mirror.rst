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

Each stage is a common-centroid array of its units with dummies, whose gate and
source sit on their own rail. The NMOS array has four rows, ``D A A A A A A D``,
``D A A A D B A D``, ``D A B D A A A D`` and ``D A A A A A A D`` (A for XNA, B for
XNB, D for a dummy), so the two output units sit crosswise about the centre.
The PMOS array has 34, 32 and 34 output units in three rows with the diode unit in
the middle row, half a finger to the left of the output's centroid. Both arrays
are drawn by mos_mirror (lib/mos_mirror.tcl) from cells/ref_mirror.tcl, each in
its own ring, the NMOS array in a ptap ring on GND and the PMOS array in an ntap
ring and NWell on VDD. PG crosses from the NMOS array to the PMOS array on
Metal4. The sign-off run gives the cell 4931 um2 and 569 fF of wiring
capacitance.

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
netlist (Magic's extraction with wiring capacitance, as the sign-off run makes
it), run on 2026-12-19 with the layout of this commit (ngspice 45, the kit under
/opt/pdk, one thread for each ngspice run). It ran these commands:

- ``signoff sim signoff/ankerbias.toml ref_mirror -j 4 --at temp=-40,27,125 --at vdd=3.0,3.3,3.6 --out build/char/ref_mirror_corners``
- ``signoff sim signoff/ankerbias.toml ref_mirror -j 4 --corner tt --samples 40 --out build/char/ref_mirror_mc``
- ``awk -f bench/sample_stats.awk build/char/ref_mirror_mc/spec/ref_mirror/tt_sample_*/run.log``
- ``signoff sim signoff/ankerbias.toml ref_mirror -j 4 --corner tt --samples 300 --out build/char/ref_mirror_mc300``, and the same awk line on its run logs

The same target with NETLIST=--schematic, run the same day on the same
schematic, gave corner figures that differ from these by no more than 0.00001 in
any figure of the tables, because the extracted netlist adds only capacitance and
the bench is DC. Its mismatch figures differ, as the Mismatch section explains.

The printed tables are in build/char/ref_mirror_corners.txt, ref_mirror_mc.txt,
ref_mirror_mc_stats.txt, ref_mirror_mc300.txt and ref_mirror_mc300_stats.txt. The first command covers the seven corners of
signoff/ankerbias.limits.toml with their temperature and VDD replaced by the
``--at`` values. ss_wcs and ss_bcs give the same figures, as do ff_bcs and ff_wcs,
because those pairs differ only in the resistor, capacitor and HBT corners and the
cell holds none of these devices.

Output current
~~~~~~~~~~~~~~

Output current in mA with OUT at 1.9 V (iout_1v9_ma):

======  =========  =========  =========  =========
Corner  Temp. (C)  VDD 3.0 V  VDD 3.3 V  VDD 3.6 V
======  =========  =========  =========  =========
tt      -40        1.0001     1.0033     1.0058
tt      27         0.99926    1.0025     1.0051
tt      125        0.99795    1.0016     1.0041
ss_wcs  -40        0.9989     1.0022     1.0047
ss_wcs  27         0.99812    1.0015     1.004
ss_wcs  125        0.99677    1.0006     1.0031
ff_bcs  -40        1.0013     1.0045     1.007
ff_bcs  27         1.0004     1.0037     1.0062
ff_bcs  125        0.99914    1.0027     1.0052
ss_bcs  -40        0.9989     1.0022     1.0047
ss_bcs  27         0.99812    1.0015     1.004
ss_bcs  125        0.99677    1.0006     1.0031
ff_wcs  -40        1.0013     1.0045     1.007
ff_wcs  27         1.0004     1.0037     1.0062
ff_wcs  125        0.99914    1.0027     1.0052
sf_wcs  -40        1.0002     1.0033     1.0059
sf_wcs  27         0.9994     1.0026     1.0051
sf_wcs  125        0.99814    1.0017     1.0042
fs_bcs  -40        0.99995    1.0032     1.0058
fs_bcs  27         0.99912    1.0025     1.005
fs_bcs  125        0.99775    1.0015     1.004
======  =========  =========  =========  =========

Output current in mA with OUT at 2.1 V (iout_2v1_ma):

======  =========  =========  =========  =========
Corner  Temp. (C)  VDD 3.0 V  VDD 3.3 V  VDD 3.6 V
======  =========  =========  =========  =========
tt      -40        0.99833    1.0022     1.0051
tt      27         0.99707    1.0014     1.0042
tt      125        0.99434    1.0002     1.0032
ss_wcs  -40        0.99712    1.0011     1.0039
ss_wcs  27         0.99584    1.0003     1.0032
ss_wcs  125        0.99293    0.99913    1.0022
ff_bcs  -40        0.99958    1.0034     1.0062
ff_bcs  27         0.99832    1.0025     1.0054
ff_bcs  125        0.99574    1.0013     1.0043
ss_bcs  -40        0.99712    1.0011     1.0039
ss_bcs  27         0.99584    1.0003     1.0032
ss_bcs  125        0.99293    0.99913    1.0022
ff_wcs  -40        0.99958    1.0034     1.0062
ff_wcs  27         0.99832    1.0025     1.0054
ff_wcs  125        0.99574    1.0013     1.0043
sf_wcs  -40        0.99846    1.0023     1.0051
sf_wcs  27         0.99725    1.0015     1.0043
sf_wcs  125        0.99464    1.0003     1.0033
fs_bcs  -40        0.99819    1.0022     1.005
fs_bcs  27         0.99688    1.0013     1.0042
fs_bcs  125        0.99403    1.0001     1.0031
======  =========  =========  =========  =========

Over every corner, temperature, supply and OUT voltage the output current stays
between 0.99293 and 1.007 mA. Moving OUT from 1.9 to 2.1 V lowers it by 0.39 % at
most (ss_wcs and ss_bcs at 125 C and VDD 3.0 V, 0.99677 to 0.99293 mA), where XPB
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
tt      0.57829  0.58002  0.61626
ss_wcs  0.58424  0.5895   0.63503
ff_bcs  0.57482  0.5733   0.6019
ss_bcs  0.58424  0.5895   0.63503
ff_wcs  0.57482  0.5733   0.6019
sf_wcs  0.56987  0.57078  0.60442
fs_bcs  0.58755  0.59018  0.62936
======  =======  =======  =======

Both stages take part. PG follows VDD, so XNB's drain rises with the rail, and
XPB's source-drain voltage rises with it too. At tt and 27 C, nmos_dev_pct moves
from 0.15345 to 0.41642 % and pmos_dev_pct from -0.2275 to 0.088391 % between
3.0 and 3.6 V.

Ratio error
~~~~~~~~~~~

Ratio error in % against 1:10 overall with OUT at 1.9 V (ratio_dev_pct), and each
stage's own error at 3.3 V (nmos_dev_pct, pmos_dev_pct):

======  =========  ==========  =========  =========  ===========  ===========
Corner  Temp. (C)  VDD 3.0 V   VDD 3.3 V  VDD 3.6 V  NMOS, 3.3 V  PMOS, 3.3 V
======  =========  ==========  =========  =========  ===========  ===========
tt      -40        0.0061883   0.32757    0.58451    0.34914      -0.021498
tt      27         -0.074403   0.25418    0.50518    0.29497      -0.040672
tt      125        -0.2054     0.15999    0.4096     0.22794      -0.0678
ss_wcs  -40        -0.11031    0.21562    0.47329    0.26801      -0.05225
ss_wcs  27         -0.1883     0.14715    0.40009    0.21996      -0.072652
ss_wcs  125        -0.32259    0.056623   0.31039    0.16007      -0.10328
ff_bcs  -40        0.1281      0.44621    0.70366    0.43609      0.010068
ff_bcs  27         0.044089    0.36745    0.61764    0.37529      -0.0078131
ff_bcs  125        -0.085523   0.26916    0.51586    0.30062      -0.031366
ss_bcs  -40        -0.11031    0.21562    0.47329    0.26801      -0.05225
ss_bcs  27         -0.1883     0.14715    0.40009    0.21996      -0.072652
ss_bcs  125        -0.32259    0.056623   0.31039    0.16007      -0.10328
ff_wcs  -40        0.1281      0.44621    0.70366    0.43609      0.010068
ff_wcs  27         0.044089    0.36745    0.61764    0.37529      -0.0078131
ff_wcs  125        -0.085523   0.26916    0.51586    0.30062      -0.031366
sf_wcs  -40        0.018189    0.3344     0.58816    0.34024      -0.005815
sf_wcs  27         -0.05991    0.26292    0.51053    0.28734      -0.024343
sf_wcs  125        -0.18588    0.17164    0.41742    0.22143      -0.049683
fs_bcs  -40        -0.0051302  0.32191    0.58239    0.35917      -0.037128
fs_bcs  27         -0.088315   0.2466     0.50134    0.3037       -0.056927
fs_bcs  125        -0.22458    0.14954    0.40336    0.23558      -0.085835
======  =========  ==========  =========  =========  ===========  ===========

The overall error lies between -0.32259 and 0.70366 %. The NMOS stage always reads
high, because XNB's drain (PG, 1.3986 to 2.2208 V) sits above XNA's (IREF, 1.1725
to 1.3489 V).

Mismatch
~~~~~~~~

Both runs are at tt, 27 C and VDD 3.3 V with the kit's ``mos_tt_mismatch``
libraries and OUT at 1.9 V, one fixed seed a sample (1 to 40, and 1 to 300). The
means and sigmas (with n - 1) are from ref_mirror_mc_stats.txt and
ref_mirror_mc300_stats.txt, which bench/sample_stats.awk computes from the run
logs. The sigmas that ``signoff sim`` prints itself agree (0.00902 mA and
0.0407 uA for 40 samples, 0.00788 mA and 0.0425 uA for 300).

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
     - 1.00245
     - 0.0090225
     - 0.975387
     - 1.02952
     - 0.982311
     - 1.02011
   * - ibranch_ua
     - 10.0341
     - 0.0406703
     - 9.91205
     - 10.1561
     - 9.95731
     - 10.1461
   * - ratio_dev_pct
     - 0.245445
     - 0.90225
     - -2.46131
     - 2.9522
     - -1.76886
     - 2.01128
   * - nmos_dev_pct
     - 0.340578
     - 0.406703
     - -0.879531
     - 1.56069
     - -0.426892
     - 1.46101
   * - pmos_dev_pct
     - -0.0956292
     - 0.691419
     - -2.16989
     - 1.97863
     - -1.34772
     - 1.41541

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
     - 1.00311
     - 0.00787884
     - 0.979477
     - 1.02675
     - 0.978362
     - 1.02011
   * - ibranch_ua
     - 10.0319
     - 0.0425371
     - 9.90424
     - 10.1595
     - 9.90127
     - 10.1586
   * - ratio_dev_pct
     - 0.311307
     - 0.787884
     - -2.05234
     - 2.67496
     - -2.16385
     - 2.01128
   * - nmos_dev_pct
     - 0.318532
     - 0.425371
     - -0.95758
     - 1.59464
     - -0.987296
     - 1.58639
   * - pmos_dev_pct
     - -0.00748947
     - 0.616372
     - -1.85661
     - 1.84163
     - -1.70413
     - 1.80351

Over 300 samples the output current stays within -2.05 and +2.68 % of 1.0 mA at
mean and 3 sigma, inside the 3 % that the plan gives the MOS chain (the stretch
row iout_mc holds the whole cell's output current). The margin is thin, about
0.3 %. The PMOS stage has the larger sigma (0.616 against 0.425 %), as its diode is a
single 2/2 um unit. Every finger is its own instance in the extracted netlist, so
each unit draws its own mismatch, as on silicon.

The 40-sample figures are a rough estimate only. A sigma from 40 samples is good
to about 11 % of itself, and the draw a device gets follows its place in the
extracted netlist. An earlier run of this target, on a layout whose straps were
0.5 um rather than 1.0 um wide and which was otherwise the same, gave a sigma of
0.656 % on ratio_dev_pct against 0.902 % here. The same target with
NETLIST=--schematic gave 0.837 %. There each device is one instance with m units
and draws one mismatch for all of them, so we take the extracted figures.

Hand calculation
----------------

We check the bench at tt, 27 C, VDD 3.3 V and OUT at 1.9 V. With ideal devices

   Iout = IREF x (2 / 20) x (100 / 1) = 100 uA x 0.1 x 100 = 1.0 mA

The two devices of each stage see different drain voltages. At this point the
first ``signoff sim`` command above (extracted, tt, temp=27.0 vdd=3.3) printed
v_iref_v = 1.2495, v_pg_v = 1.8146 and iout_1v9_ma = 1.0025.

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
of ID = I0 (1 + lambda VDS). It was run on 2026-12-19 with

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
stage it gives +0.245 % against nmos_dev_pct = 0.29497 and -0.043 % against
pmos_dev_pct = -0.040672. A factor of 2 would show as 100 % and a stage ratio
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
  IREF (1.1725 to 1.3489 V above GND) is not tested here.
- No ac, noise or transient run has been made of ref_mirror.

Design review
=============

The stage bias cell sets the quiescent current of an eight-unit npn13G2 output
array from a 100 uA reference. A two-stage sg13_hv mirror scales the reference to
1.0 mA in the npn reference QR, and a 1:8 npn mirror scales that to 8.0 mA in the
array (the plan, section Signal path). The design review of the plan found seven
serious and five minor faults before any design work, and the plan was changed
where a fix was needed (Design review of the stage bias cell plan, sections
Serious findings and Minor findings). We keep every finding here with the test or
run that must fail if the fault returns.

So far the layout primitives npn_array, mos_mirror, mos_devices, guard_ring,
rppd_resistor and cmim_array are built. Their test cells are npn_mirror,
npn_mirror4, npn_mirror2 (the reference at the end of the row), npn_mirror_degen
(the output array with its emitter resistors and bypass), ref_mirror (the 1:10 MOS
chain of the stage bias cell), mirror_min, mos_singles (the block's lone MOS
devices and its rhigh pull-down), rings, feed_resistor, base_resistor, decap and
passive_min, and all twelve pass drc, lvs and pex in the sign-off run. The
faults dummy_removed (finding 6) and ring_segment (finding 7) run in every
sign-off run, on the test cells and on the block, with the block's own
npn_mirror_1to6, feed_short_zfeed and feed_short_lvs (finding 12), the
ring-presence check runs in every make test, and the 10 uA branch of finding 5
is characterised in doc/ref_mirror.rst. The stage bias cell
is laid out (cells/stage_bias.tcl) and passes drc, lvs and pex, and its dc,
supply, pd, open, feed, loop and startup benches run on its extracted netlist
with R and C in every sign-off run, so the tests of findings 1, 2, 3, 5, 8, 9,
10, 11 and 12 of the first reviews have run on it (doc/stage_bias.rst, section
Extracted against schematic). The sixth review read the block's layout. The
figures quoted in the first table come from the first review's own rough runs,
which we did not repeat.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 22 10

   * - No.
     - Finding and failing case
     - Severity
     - Fix, or reason for none
     - Test or run
     - Status
   * - 1
     - Helper breaks down in power-down. With PD high at any corner, the npn13G2
       follower had its collector on VDD and an open base, so by the kit's
       avalanche terms it had no off state. The first review's run drew 1.2 mA at
       3.6 V against the 5 uA row.
     - serious
     - Every node has a power-down state. CR (MH's gate) is pulled to GND, and a
       permanent pull-down holds MB low without IREF or VDD.
     - Row power_down on the pd bench at every corner, 125 C, 3.0/3.3/3.6 V, with
       v(CR) printed beside ipd_ua.
     - Run on the schematic. With PD at 3.0 V, ipd_ua lies between 0.0027 and
       0.0245 uA with v(CR) below 1.5 uV (doc/stage_bias.rst). Waits for the
       layout.
   * - 2
     - Helper above its voltage rating. In nominal operation an npn13G2 follower
       sat at 2.05 to 2.83 V collector-emitter against the kit's 1.6 V, and its
       base current reversed through avalanche.
     - serious
     - MH is an sg13_hv_nmos source follower. A binding row holds every npn13G2 at
       or below 1.6 V.
     - Row vce_max on the dc bench at every corner, -40/27/125 C, 3.0/3.3/3.6 V.
     - Run on the schematic. vce_max_v is the array's 1.5 V everywhere, and QR
       reaches 1.4567 V at most. Waits for the layout.
   * - 3
     - Reference loop nearly unstable. At tt and 27 C, CR, MB and QR's base form a
       loop with a DC gain of several hundred and no dominant pole. The first
       review's loop run of the npn-helper deck crossed over near 2 GHz with 13 to
       17 degrees of phase margin at every HBT corner and temperature.
     - serious
     - The loop is compensated on purpose (at CR, or in an R-C branch beside the
       plain MB decoupling, never in series with it) for at least 45 degrees at
       every corner, and a binding row holds it.
     - Row loop_pm on the loop bench, which breaks the loop at MH's gate in a copy
       of the extracted netlist, at every corner, -40/27/125 C, 3.0/3.6 V.
     - Run on the schematic. XCC (0.60 pF from CR to QR's base) gives 62.44 to
       69.71 degrees over the 42 conditions with the emitter resistors of the
       mismatch study (make char-stage_bias on the schematic of c4216a3), and
       gave 65.94 to 75.61 degrees without them (1a365d2). The same bench gave 20.28 to 27.83 degrees on the
       uncompensated netlist of ad5ca4b. At tt, 27 C, 3.3 V, tests/run.tcl holds
       the ringing of v(CR) after a 1 uA step into BIAS to the second-order loop
       of the measured margin (stage_bias.loop_compensated and
       stage_bias.loop_uncompensated, doc/stage_bias.rst, section Second method).
       Waits for the layout.
   * - 4
     - Degeneration for the 3 sigma ratio row underestimated. In 40 samples at tt
       the kit's area factor also scales each unit's own emitter resistance and
       high-injection current, so the ratio sigma is about 10.6 % times
       r / (r + RE) with r near 50 to 63 ohm. The first review's runs gave mean
       plus and minus 3 sigma of -7.8 to +12.8 % at 113 mV and -6.0 to +7.5 % at
       202 mV.
     - serious
     - The mismatch study starts from about 200 mV a unit and carries the drop
       into headroom, area and the array's gain at 80 GHz.
     - Row ratio_mc (40 fixed-seed samples, mean and 3 sigma within -8 to 8 %),
       and a hand check of the sigma formula at one value of RE in the mismatch
       study.
     - Run on the schematic. doc/mismatch_study.rst records three attempts at
       200 ohm a unit (make study-mismatch on the schematic of c4216a3). The
       chosen one, rppd under every unit bypassed by 16 x 16 um of cap_cmim, gives
       a mean of +0.24 % and a sigma of 2.04 % over the 40 samples of ratio_mc
       (-5.89 to +6.37 % at 3 sigma), against +3.04 % and 8.77 % without
       degeneration. The sigma check: QR's r is 51.1 ohm (bench/unit_r.sp), the
       plan's formula gives 2.157 %, 2.275 % with the rppd's own mismatch, and
       300 samples give 2.218 %. Waits for the emitter resistors and caps in
       npn_array and for the layout.
   * - 5
     - Bias-share budget had no margin. A -4 % ratio gave 14.97 % against 15 %,
       and the plan's first ratio figures (-5 % at 27 C, -8 % at -40 C) gave 15.1
       and 15.6 %. At 125 C on the wcs HBT corner MH carries nearly 40 uA of base
       current.
     - serious
     - The intermediate branch drops to 10 uA. The ratio is centred at +1 to +2 %
       at 27 C and held above -4 % everywhere. The rail is measured through its
       own 0 V source and the bench's IREF source hangs off another supply, so
       IREF is counted once.
     - Rows bias_share and ratio_all on the dc bench, with bias_pct printed beside
       ratio_dev_pct at 125 C and 3.6 V on the wcs corners and at -40 C and 3.0 V
       on every corner. The bench of ref_mirror (bench/ref_mirror.sp) prints the
       intermediate branch as ibranch_ua.
     - Run on the schematic. bias_pct reaches 14.648 % at most (fs_bcs, 125 C,
       3.6 V), and the ratio is +1.85 % at tt and 27 C and above +0.63 %
       everywhere (doc/stage_bias.rst). ``make char-ref_mirror`` on the extracted ref_mirror, repacked
       and with wire resistance, put the branch at 10.004 to 10.058 uA over every
       corner, -40/27/125 C and 3.0/3.3/3.6 V (doc/ref_mirror.rst). The rows wait for the stage bias cell
       and its dc bench.
   * - 6
     - Removed dummy invisible to LVS. signoff's LVS drops a device whose drain,
       gate and source are one net, so a dummy tied wholly to its rail vanishes
       from both sides and removing it passes.
     - serious
     - mos_mirror draws each dummy with gate and source on the rail and drain on
       the neighbouring device's drain net, and the schematic lists it the same
       way.
     - Fault dummy_removed (tests/faults/dummy_removed.patch erases the first
       dummy of ref_mirror's lowest NMOS row) must fail lvs. signoff extract on
       ref_mirror must list the dummies as matched devices. Our test
       mos_mirror.devices counts devices and dummies in Magic's netlist of two
       small mirrors against their row patterns.
     - Run. Every sign-off run catches the fault in lvs:ref_mirror (XNDA at
       W=14 um in the layout against 16 um in the schematic).
       The repacked ref_mirror's schematic lists 8 NMOS dummies on IREF, 2 on
       PG, 10 PMOS dummies on OUT and 1 on PG, and lvs matches its layout. The
       patch was rewritten for the repacked cell and now erases the dummy's
       diffusion, gate and strip but not the source rail beside it.
   * - 7
     - Ring-presence check could only agree with itself. A check that takes its
       rings from what the generators declare passes on an empty list, and a
       patch to a guard_ring call changes the declaration along with the drawing.
     - serious
     - The check takes the devices from the drawn layout and proves each inside a
       closed ring of the right kind. It fails on zero devices, zero rings, a count
       that differs from its expected list, and a missing or garbled input. The
       fault patches the ring drawing code.
     - Fault ring_segment, and own tests for a clean block, one erased side, an
       empty input and a garbled input.
     - Run. lib/ring_presence.py reads every cell that holds devices in make
       test (stage_bias, npn_mirror, npn_mirror4, npn_mirror2, npn_mirror_degen,
       ref_mirror, mirror_min, mos_singles and rings). Its 43 cases in tests/run.tcl (ring_presence.*) include an erased
       side, an erased corner, Metal1 and contact gaps, both wrong kinds, rings
       that lean on another tap's contacts, an empty cell, a garbled file and
       counts one more and one less. Three are listed misses, because the check
       measures no width or overlap. The fault ring_segment leaves the top side
       out of every ntap ring, still passes drc and lvs, and is caught by the
       check. It reads the stage bias cell's 9 npn13G2 units, 91 NMOS and 135
       PMOS gates in six closed rings.
   * - 8
     - IREF pin above the rail in power-down. The bench's clamp put the IREF pin
       at VDD plus 0.4 V.
     - minor
     - The bench models the reference as a 100 uA source whose compliance ends at
       VDD, so the cell must block the current rather than sink it.
     - The pd bench prints the IREF pin voltage beside ipd_ua.
     - Run on the schematic. The IREF pin sits at the rail, and no more, at every
       corner.
   * - 9
     - Collector-emitter match at one temperature only. A fixed rppd drop from CR
       to QR's collector matches the output's 1.5 V at one temperature, because
       CR moves by about -2 mV/K while C stays at 1.5 V.
     - minor
     - An sg13_hv_nmos cascode holds QR's collector at a voltage that follows the
       source-gate voltage of a PMOS diode near its zero temperature coefficient,
       in place of the fixed drop. QR moves by less than 0.014 V from -40 to
       125 C.
     - Row ratio_all (stretch), -3 to 3 % at every corner, temperature and supply.
     - Run on the schematic. With the emitter resistors of the mismatch study the
       ratio lies between +0.10 and +0.63 % over the 63 conditions, and the
       stretch row is met (make study-mismatch on the schematic of c4216a3).
       Without them it lay between +0.64 and +4.28 % and missed at 18 of 63
       conditions, at the corners with a fast PMOS, which put QR's collector
       0.05 V lower.
   * - 10
     - Array not held off without IREF or VDD. With IREF missing, or VDD not yet up
       while C is at 1.5 V, nothing held MB and the array did not stay off at
       125 C.
     - minor
     - A permanent high-value pull-down on MB (XRPD), and a leaker on CR (XLK),
       because the PMOS output's leakage otherwise lifts CR until MH turns on.
     - Row iref_open (stretch) on the open bench, at every corner, 27/125 C,
       3.0/3.6 V. The state with VDD off and C at 1.5 V has no bench yet.
     - Run on the schematic. The output draws 0.00073 uA at most. A first run
       without XLK gave 0.21 uA at ss_wcs, 27 C, 3.0 V, with MB at 0.55 V.
   * - 11
     - Feed bench reading the array. With B joined to BIAS the feed bench would
       read the array's own input, about 25 ohm.
     - minor
     - The feed bench drives BIAS with B joined only for DC through a bench
       inductor, and it probes ports only, because under a layout fault only
       labelled nets keep their names.
     - Row zfeed on the feed bench, and the feed-short fault entries against zfeed
       and lvs.
     - Run on the schematic. bench/feed.sp reads 272.41 to 327.75 ohm over 21
       conditions (make char-stage_bias on the schematic of c4216a3), and
       stage_bias.feed_zfeed holds the tt value to a hand value of RF and its own
       capacitance. The fault entries feed_short_zfeed and feed_short_lvs are
       caught in the sign-off run of 0bb65b8 (sixth review).
   * - 12
     - Sign-off run time. A whole run holds about 250 simulations plus the faults'
       re-runs inside CI's time limit.
     - minor
     - The start-up transient is bounded by its step count, and the first whole
       run is timed and written into the README.
     - The CI log's time for signoff run.
     - Run. Every .ci/run prints "signoff run took N s", and the README gives
       the time of a named run. With the feed, loop and startup benches the run
       of commit dabc48b took 139 s, 60 s of it in the spec rows, and each
       startup transient takes about 1700 points at reltol 1e-4 against its
       limit of 20000.

Cases from the second review
----------------------------

A second review of the plan, made by reading only, raised three more cases,
findings 8, 9 and 10 of Design review of the stage bias cell plan, section Second
review. This note calls them cases 1, 2 and 3, because its first table numbers the
first review's minor findings 8 to 12. We ran
one rough ngspice deck a case at schematic level, with hand-written stand-ins for
the parts that are not built. Every run used the kit's typical sections at 27 C
and one thread. The figures show the size of each effect. They are no sign-off
figures, and they will move once the real parts replace the stand-ins.

.. list-table::
   :header-rows: 1
   :widths: 6 36 30 28

   * - Case
     - Deck
     - Corner
     - Analysis
   * - 1
     - bench/review/case1_vcc_off.sp
     - tt (mos_tt, hbt_typ, res_typ), 27 C, VDD 3.6 V
     - Two operating points, C at 1.5 V and at 0 V
   * - 2
     - bench/review/case2_bypass_zin.sp
     - tt (hbt_typ, res_typ), 27 C
     - AC from 10 MHz to 100 GHz, with and without the bypass
   * - 3
     - bench/review/case3_mos_chain_mc.sp
     - tt with mismatch (mos_tt_mismatch), 27 C, VDD 3.3 V
     - 40 operating points, one fixed seed a sample (1 to 40)

Case 1 (finding 8). Collector supply off with VDD on
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With VDD on, PD low and IREF on, the collector supply may be off while the bias
cell runs. The array's base-collector junctions then conduct and pull B down, RF
draws far more than MH's usual 20 to 40 uA, and MH's gate CR must rise to supply
it. QR's collector follows CR. Every corner fixes vcc at 1.5 V, so no row sees
this state.

The deck holds the npn side of the signal path with these stand-ins:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Part
     - Stand-in
   * - PMOS output
     - sg13_hv_pmos 200/2 um mirroring 10 uA from a 2/2 um diode, so about
       1.0 mA with its compliance ending at VDD
   * - QR's collector resistor
     - rppd of about 450 ohm, for 1.51 V collector-emitter at nominal
   * - Emitter degeneration
     - rppd of 200 ohm under QR and under each output unit
   * - QR's base resistor
     - rppd of 2.4 kohm
   * - MH
     - sg13_hv_nmos 10/1 um (the plan gives no size, so this one is assumed)
   * - MB pull-down
     - 100 kohm, ideal
   * - RF
     - rppd of 300 ohm from MB to BIAS, with BIAS joined to B
   * - Output array
     - eight npn13G2 instances (Nx=1), collectors on C

The MB decoupling, the power-down switches and the IREF side of the MOS chain
are left out, because the case is a DC state with PD low.

.. list-table:: Case 1, bench/review/case1_vcc_off.sp, tt, 27 C, VDD 3.6 V
   :header-rows: 1
   :widths: 40 30 30

   * - Quantity
     - C at 1.5 V
     - C at 0 V
   * - QR collector-emitter voltage
     - 1.51 V
     - 2.12 V
   * - CR
     - 2.13 V
     - 2.74 V
   * - MB
     - 1.065 V
     - 1.045 V
   * - B
     - 1.062 V
     - 0.931 V
   * - MH drain current
     - 24 uA
     - 388 uA
   * - Current in RF
     - 12 uA
     - 381 uA
   * - QR collector current
     - 0.962 mA
     - 0.957 mA
   * - Array collector current
     - 7.63 mA into C
     - 0.44 mA out of C

The case holds, though not with the figures of the estimate. B settles at
0.93 V rather than 0.75 V, and RF carries 0.38 mA rather than 1 mA. MH supplies
it with CR 0.61 V higher, so QR keeps its current and does not starve. Its
collector follows CR, and its collector-emitter voltage reaches 2.12 V, 0.52 V
above the kit's 1.6 V rating. We ran only the assumed MH. A smaller MH needs more
gate drive for the same current, so CR and QR's voltage would rise further. Note
also that the off supply must sink 0.44 mA from the array.

The first operating point converged through ngspice's gmin stepping after the HBT
model's temperature limiter reported a NaN once, and the rppd model printed range
warnings during the second. Both points reached a solution.

**Held, not built yet.** With VDD from 3.0 to 3.6 V, PD low, IREF on
and C at 0 V, every npn13G2 in the cell must stay at or below 1.6 V, by a clamp
on QR's collector or by limiting the current into BIAS. The dc bench needs this
state as its own condition (vcc = 0 V) with a project row on dc.vce_max_v at
every corner, -40/27/125 C and 3.0/3.3/3.6 V, and it should print MH's current
and the current out of C beside it. The row stands in the sign-off configuration
as the stretch row vce_max_vcc_off and becomes binding with the stage bias cell
and its dc bench.

**Held on the schematic.** netlist/stage_bias.spice clamps QR's collector with an
sg13_hv_nmos cascode (XMC) whose gate bias does not depend on CR. The dc bench
runs the state as the condition vcc = 0 and prints ifeed_ua and v(CR) beside
vce_max_v. Over every corner, -40/27/125 C and 3.0/3.3/3.6 V, QR stays between
1.3397 and 1.4602 V while the feed carries up to 98.3 uA and CR rises by up to
0.122 V (doc/stage_bias.rst, section Collector supply off). The row stays a
stretch row until it is met on the extracted netlist, because the locked pending
list has no row under which a binding vce_max_vcc_off could stay open for want of
the layout.

Case 2 (finding 9). Bypassed emitter resistors and the array's input resistance
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The mismatch study may bypass each unit's 200 ohm emitter resistor with about
0.4 pF to keep the array's gain at 80 GHz (the plan, section Mismatch). A
capacitive emitter load turns into a negative resistance at the base wherever the
unit still has current gain, so the array's input resistance can go negative
below the signal band.

The deck biases one npn13G2 unit and an eight-unit array at 1.0 mA a unit and
1.5 V collector-emitter, each unit over 200 ohm of rppd and an ideal 0.4 pF
bypass capacitor. Each base is set by a high-gain loop through a 1 kH choke, so
the bias does not load the measurement, and an AC current into the base gives the
input impedance. The collectors sit on an ideal AC ground.

.. list-table:: Case 2, bench/review/case2_bypass_zin.sp, tt, 27 C
   :header-rows: 1
   :widths: 40 30 30

   * - Real part of the impedance at the base
     - Bypassed by 0.4 pF
     - Not bypassed
   * - Eight units, minimum
     - -311 ohm at 3.1 GHz
     - 9.6 ohm at 100 GHz
   * - One unit, minimum
     - -2486 ohm at 3.1 GHz
     - 77 ohm at 100 GHz
   * - Eight units, band below zero
     - 1.68 to 34.7 GHz
     - none from 10 MHz to 100 GHz
   * - Eight units at 20 GHz
     - -16.4 ohm
     - 15.8 ohm
   * - One unit at 20 GHz
     - -131 ohm
     - 127 ohm
   * - Eight units at 80 GHz
     - 6.9 ohm
     - 9.8 ohm

The case holds, and the worst point lies well below 20 GHz. The negative band is
centred near the bypass corner, 1 / (2 pi 200 ohm 0.4 pF) = 2.0 GHz, and reaches
-311 ohm for the array at 3.1 GHz. At 20 GHz the run gives -16 ohm, about half
the estimate of -30 ohm after base resistance (the model carries its own base
resistance). We did not run the feed or a matching network at B. The feed's
300 ohm to the decoupled bus is about as large as the worst negative value. A
matching network built from series capacitors and shunt inductors, as in High
Power Millimeter-Wave Signal Generation in Advanced SiGe and CMOS Process,
chapter 2, section 2.3.1, comes close to a short at a few GHz wherever a shunt
inductor sits at the base. Neither gives a margin we can rely on. A series base resistor that outweighs -311 ohm would cost most of the
gain at 80 GHz, where the array's input resistance is about 7 ohm.

**Held, not built yet.** Every bypass the mismatch study proposes must
keep the real part of the impedance at B positive, with the array biased and the
feed attached, from at least a decade below 1 / (2 pi RE CE) up to 100 GHz. For
the planned values that means from 100 MHz. A sweep that starts at 1 GHz sits
only a factor of 1.7 below the lower crossing and would miss it for a larger
capacitor. Each attempt of the mismatch study records this sweep with its
minimum and the frequency of the minimum. Once the cell exists, a project row on
the feed bench must hold the minimum above zero at every corner, -40/27/125 C.
Both wait for the emitter resistor and bypass of npn_array, cmim_array, the
mismatch study and the stage bias cell's feed bench. The row stands in the
sign-off configuration as the stretch row zin_b_positive on the figure
feed.rin_b_min_ohm.

**Run on the schematic, without a bypass.** The feed bench (bench/feed.sp) now
prints rin_b_min_ohm with B joined to BIAS, and signoff run measures
zin_b_positive at every corner, -40/27/125 C. Without emitter resistors the least
real part is 8.88 to 12.22 ohm over the 21 conditions (make char-stage_bias on
the schematic of 1a365d2), at 100 GHz, where the array's own base resistance is
left.

**Run on the schematic, with the bypass.** Each attempt of doc/mismatch_study.rst
records the least real part over the 21 conditions (make study-mismatch on the
schematic of c4216a3). The chosen one, 200 ohm bypassed by 0.387 pF a unit, reads
6.95 ohm at sf_wcs, -40 C, near 100 GHz, and a scratch run at that corner read
320 ohm or more from 100 MHz to 3.2 GHz, where the case found -311 ohm without the
feed. The feed's 300 ohm to the decoupled bus outweighs the array's negative
conductance there. A scratch run with 0.15 pF a unit went to -2.18 ohm near
40 GHz, so a smaller bypass needs base damping. The row waits for the layout.

Case 3 (finding 10). MOS mirror mismatch
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The only mismatch row is ratio_mc on Iout / (8 Iqr), which divides out any error
in QR's 1.0 mA. That current passes through a one-tenth-width NMOS and a PMOS
diode one hundredth of the output's width, and its error reaches the output
current in full. The output current can therefore miss 7.2 to 8.8 mA while every
row passes.

The deck builds the two-stage chain three times side by side, each from an ideal
100 uA into a diode-connected sg13_hv_nmos, with the 1.0 mA sg13_hv_pmos output
(200/2 um in 100 fingers) into 1.9 V. The chains differ in the NMOS pair and the
PMOS diode. The 3 by 3 PMOS diode is nine 2/2 um units, three in series in each
of three branches, so it keeps the unit's W/L and the 100:1 ratio to the output.

.. list-table:: Case 3, bench/review/case3_mos_chain_mc.sp, tt with mismatch, 27 C, VDD 3.3 V, 40 samples
   :header-rows: 1
   :widths: 22 16 14 12 12 10 14

   * - Chain
     - NMOS pair (100 uA diode, 10 uA device)
     - PMOS diode
     - Output mean
     - Output sigma
     - Output 3 sigma
     - 10 uA branch sigma
   * - Plan sizes
     - 20/2 and 2/2 um
     - 2/2 um
     - 1.014 mA
     - 1.71 %
     - 5.1 %
     - 1.62 %
   * - Larger NMOS pair
     - 40/8 and 4/8 um
     - 2/2 um
     - 1.003 mA
     - 0.73 %
     - 2.2 %
     - 0.45 %
   * - Larger NMOS pair and 3 by 3 PMOS diode
     - 40/8 and 4/8 um
     - 3 by 3 units of 2/2 um
     - 1.000 mA
     - 0.57 %
     - 1.7 %
     - 0.48 %

At the plan's sizes the 40 samples spread from 0.967 to 1.053 mA. The 10 uA
NMOS (2/2 um) carries nearly all of it, and the chain's mean sits 1.4 % high
because that device's drain sits at the PMOS diode's gate (1.81 V) while its
diode sits at 1.05 V. With a 3 sigma of 5.1 % the chain takes half the 10 %
budget before the npn side, whose own row allows up to 8 %. The larger NMOS pair
brings the chain to 2.2 % and its mean to +0.3 % at a cost of about 310 um2 more
gate area and 0.18 V more at the IREF pin (1.24 V against 1.05 V in sample 40).
The 3 by 3 PMOS diode takes the chain to 1.7 %. A sigma from 40 samples is good
to about 11 % of itself, so these figures rank the sizes and fix no margin.

**Held, not built yet.** The MOS chain must keep its mean and 3 sigma
within 3 % of 1.0 mA at tt, so the npn side keeps most of the 10 % budget. In
this deck that takes the 10 uA NMOS at 4/8 um or larger with its diode at
40/8 um, and the 2/2 um PMOS diode may stay. The mismatch study budgets the MOS
mirrors before mos_mirror's unit sizes and ratios are fixed. A project row runs
dc.iout_ma over 40 fixed-seed mismatch samples against 7.2 to 8.8 mA (mean and
3 sigma), with the MOS and npn mismatch sections switched on together. It stands
in the sign-off configuration as the stretch row iout_mc and waits for
the stage bias cell and its dc bench.

ref_mirror now builds the chain with the larger NMOS pair (20 and 2 units of
2/8 um) and the 2/2 um PMOS diode. Repacked to 2540 um2 with the same unit sizes,
its extracted netlist gave -2.09 to +2.50 % of 1.0 mA at mean and 3 sigma over
300 fixed-seed samples at tt, 27 C and 3.3 V (doc/ref_mirror.rst, section
Mismatch), inside the 3 % above.

**Run on the schematic.** The dc bench of stage_bias prints iout_ma and QR's
current iqr_ma over the 40 samples of iout_mc, MOS and npn mismatch together. QR's
current stays within -2.49 and +2.48 % of its mean at 3 sigma. The output current
spreads from 6.20 to 10.26 mA at 3 sigma, nearly all of it from the npn mirror,
so iout_mc waited for the mismatch study like ratio_mc. With the study's emitter
resistors the output spreads from 7.42 to 8.55 mA at 3 sigma, and the stretch row
is met on the schematic (make study-mismatch on the schematic of c4216a3).

Review of the stage bias schematic
----------------------------------

The circuit choices that the plan leaves open (the fix for case 1, the
power-down devices, the match of QR's collector-emitter voltage, the pull-downs)
change the architecture, so one fresh reviewer got the specification, the plan,
netlist/stage_bias.spice of commit 68ae88c and its benches, and tried to break
the schematic with concrete cases. It ran ngspice decks of its own, by hand, at
the corners named below. We reran its two serious cases in its own decks and in
bench/pd_step.sp before and after the fix.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 22 10

   * - No.
     - Finding and failing case
     - Severity
     - Fix, or reason for none
     - Test or run
     - Status
   * - R1
     - Output pulse when PD rises. With the cell running, PD rising in 10 ns
       pulled VG to GND in 4 ns while XPB's gate took 20 ns to rise, so QR was cut
       off, CR ran to the rail and MH drove the array to 79 mA for 5 ns (tt,
       27 C, 3.3 V), 33 to 79 mA over five corners.
     - serious
     - XDC grows to 10/0.45 um and sinks more than XPB sources, so CR and MH fall
       at once. XDG shrinks to 0.3/10 um, so the cascode goes last.
     - bench/pd_step.sp (iout_peak_off_ma), held to 5 % above the running
       current by stage_bias.pd_step_assert in tests/run.tcl, and over every
       corner by make char-stage_bias.
     - Fixed. At most 0.2 % above the running current over 42 runs.
   * - R2
     - QR above 1.6 V when PD falls or VDD ramps fast. QR had no base drive yet,
       XMC followed CR as a source follower, and XMC's gate capacitance dragged
       the 5 uA node VG up. v(QC) reached 2.08 V for 36 ns with 0.24 mA in QR
       (ss_wcs, -40 C, 3.6 V), and above 1.6 V at 19 of 21 conditions.
     - serious
     - XMC doubles to 200/0.45 um (less overdrive), XMD grows to 5/1 um and the
       stack mirror XPS, XPS2 to 16/2 um. In trial runs outside the repository
       at ss_wcs, -40 C, 3.6 V, the wider XMC and XMD alone left 1.60 V and the
       wider mirror alone 1.86 V.
     - bench/pd_step.sp (qc_max_v), held to 1.6 V by
       stage_bias.pd_step_release, and over every corner by make
       char-stage_bias. The startup bench prints the same figure for a VDD
       ramp of 0.1 us (qc_max_ramp_v).
     - Fixed. PD release gives 1.5001 V at most against GND, with QR's emitter
       near 0.2 V, and the 0.1 us VDD ramp of the startup bench gives at most
       1.4968 V over every corner at -40/125 C (make char-stage_bias on the
       schematic of c4216a3, with the emitter resistors of the mismatch study).
       Before them the figures were 1.4801 and 1.4762 V (1a365d2).
   * - R3
     - The ratio follows the PMOS corner and IREF through Z. QR's collector is
       1.34 V at ff and sf and 1.45 V at ss, and 1.317 V at 80 uA of IREF
       against 1.459 V at 120 uA. ratio_all misses at 18 of 63 conditions.
     - minor
     - The mismatch study's 200 ohm under every unit and QR divides this
       sensitivity as it divides the mismatch. QR's emitter and the array's rise
       together, so QC keeps its reference.
     - Row ratio_all (stretch). A dc run at IREF of 80 and 120 uA has no bench.
     - Fixed on the schematic. ratio_all reads +0.10 to +0.63 % over the 63
       conditions (make char-stage_bias on the schematic of c4216a3). The runs
       at 80 and 120 uA of IREF were not repeated.
   * - R4
     - Cascode stack near the edge of saturation when hot. XMC had -0.017 to
       -0.032 V of margin over vdsat at 125 C on the bcs corners (-0.105 V at
       120 uA of IREF), XPS2 0.054 V at ss, 125 C, 3.0 V.
     - minor
     - XMC at 200/0.45 um has less overdrive, and XPS2 at 16/2 um keeps at least
       0.405 V from source to drain. XMC keeps at least 0.269 V from drain to
       source.
     - bench/headroom.sp prints the drain-source voltage over vdsat of XPB and
       XMC from the model's operating point.
     - Fixed on the schematic. The emitter resistors lift CR by about 0.2 V, and
       XMC keeps at least 0.260 V over its vdsat (ss_bcs, 125 C, 3.6 V) over the
       63 conditions of bench/headroom.sp on the schematic of c4216a3, against
       0.026 V before. XPB pays for it and keeps at least 0.216 V (ss_wcs, 125 C,
       3.0 V). XPS2 was not re-read.
   * - R5
     - Power-down current with PD below the rail. The inverter conducted with PD
       at 3.0 V and VDD at 3.6 V, 2.76 uA at ff_bcs, 125 C, and 14.8 uA with PD
       at 2.7 V. The pd bench drove PD at the rail and could not see it.
     - minor
     - XIP becomes 0.5/10 um. The pd bench drives PD at 3.0 V, its least high
       level.
     - Row power_down on the pd bench.
     - Fixed. 0.0245 uA at most.
   * - R6
     - XLK draws 2.7 to 8.5 uA, not the 2 uA its comment claimed.
     - minor
     - The comment says 3 to 9 uA.
     - None. The dc figures carry it.
     - Fixed.
   * - R7
     - No antenna diode on PD, though the plan puts one in the cell.
     - minor
     - The diode came with the layout, because LVS needs it in both views at
       once. A trial with the kit's dantenna stopped the pdstep transient at the
       PD edge (timestep too small in the diode's internal node), and so did the
       least size and 2.5 um in the cell, so XDA is 4 x 4 um.
     - lvs of stage_bias; the startup and pdstep benches with the diode.
     - Fixed. lvs matches XDA in the sign-off run of c2e6e52's layout, which
       measured every startup condition with it, and make char-stage_bias ran
       pdstep on the schematic with it. Magic's resistance extraction stops at
       the diode, so the block's netlist is extracted without it and gets its
       line back (signoff/pending, own:pex:stage_bias_diode).
   * - R8
     - Found later. PD held near its threshold, or falling slowly, cuts QR off
       while XPB runs, and the array draws several times 8.8 mA.
     - serious
     - None in the circuit. PD needs fast edges.
     - None
     - Open

Checked and not a fault, by the reviewer's own runs on commit 68ae88c:

- vce_max_vcc_off over 63 conditions, 1.325 to 1.456 V, at most 1.4745 V over 40
  samples at ss_wcs, 125 C, 3.6 V, and at most 1.541 V with IREF at 120 uA.
- Other DC solutions: four starting states at four corners, with IREF on and
  open, all landed on the expected state.
- VDD at 0 V with C at 1.5 V at 125 C: 0.73 nA into C.
- VDD swept from 0 to 3.6 V with IREF on, and a 10 us VDD ramp: the output never
  above 1.015 times its final value, QR at most 1.45 V.
- The cancellation of RR against RF: shorting both moves the ratio by 0.4 % at
  most.
- The MOS chain's mismatch, 2.5 % at 3 sigma against its 3 %.

The reviewer did not run the loop's AC response, the feed bench, mismatch in a
transient, or anything on a layout.

Third review: the floor plan
----------------------------

The third review read the floor plan, the area budget and the instance rule
against the plan and the kit (Design review of the stage bias cell plan, section
Third review: the floor plan). Its fixes went into the plan, the fourth review's
into the array, and the block's layout now stands for the rest. The figures come
from the sign-off run on the layout of commit c2e6e52 and the runs named in
doc/stage_bias.rst.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 22 10

   * - No.
     - Finding and failing case
     - Severity
     - Fix, or reason for none
     - Test or run
     - Status
   * - 11
     - The emitter-bus drop shifts the 1:8 ratio, and the extraction gives the
       wires to an npn13G2 no resistance, so no ratio row sees it.
     - serious
     - QR's far end sits at the outputs' mean drop on the return bus
       (doc/output_array.rst, section Emitter return, +0.013 % by hand). The
       block's extraction does carry the emitter, EM and GND wiring, but joins
       every npn13G2 terminal at its net's label, so the stack from each
       emitter up to its label is left out, 1.37 ohm under QR's Metal4 label
       (doc/stage_bias.rst, section Emitter return).
     - make emitter-return: lib/emitter_return.py measures each unit's path and
       the return to the star on the drawn shapes, bench/emitter_copy.tcl puts
       that network in place of Magic's in a copy of the extracted netlist, and
       the dc bench runs on it at every condition of iout, ratio_typ and
       ratio_all (signoff/pending, own:pex:npn_wire_resistance, a tool: row).
     - Run and met on the copy (make emitter-return on 93a0f62): ratio_typ
       +1.129 % against +0.684 % extracted, ratio_all +0.795 to +1.564 % over
       63 conditions, iout 7.966 to 8.125 mA. By hand QR sits 1.858 mV above
       the outputs' mean, +1.10 %. QR's own path is the weaker one (6 Via1 at
       its far pad, 9 Via3 at its emitter), and more cuts there would take back
       most of it. ratio_mc was not run on the copy.
   * - 12
     - A series resistor in the MB decoupling hides a shorted feed.
     - serious
     - XCD is plain cap_cmim at RF's MB end, nothing in series: RF's MB head
       rises through a 3 x 3 um stack to TopMetal1, and XCD's plate runs down to
       it, 6.5 um. The compensation XCC sits at CR.
     - lvs of stage_bias (XCD between MB and GND only); the hand value of MB at
       80 GHz from lib/rf_parasitics.py on the drawn lead (doc/stage_bias.rst,
       section MB at 80 GHz); zin_b_positive in the sign-off run.
     - Drawn. MB reads 1.54 ohm at 80 GHz by hand (1.8 ohm with cap_rfcmim's
       feed inductance), so a shorted feed would read about 2 ohm against the
       100 ohm row. zin_b_positive is met at 3.211 ohm. The fault entries
       feed_short_zfeed and feed_short_lvs are caught in every sign-off run
       (sixth review), the shorted copy reading 2.018 ohm against 1.94 ohm by
       hand on R and C.
   * - 13
     - No room budgeted for the emitter bypass.
     - serious
     - Replaced by the fixes of findings 14 and 15: each bypass is two halves over
       its own unit.
     - signoff's stage_bias.area_um2 and the area by part (doc/stage_bias.rst,
       section Area by part).
     - Measured. 9619.3 um2 against the 6000 um2 stretch row, missed; the array
       with its bypass takes 4057 um2.

The minor findings:

- Heating between QR and the array. By hand QR runs 0.13 K cooler than the
  outputs' mean within the array (+0.10 % of ratio), and the block's XMC warms QR
  0.003 K more than the outputs (-0.003 %) (doc/stage_bias.rst, section Heating).
- Electromigration at the taps. The array's straps and buses meet the kit's limit
  derated to 125 C (doc/output_array.rst), and the block's emitter return, ground
  return and QR's 1.1 mA path are tabled in doc/stage_bias.rst, section
  Electromigration. Two 1.0 um Metal3 straps on QR's path, XMC's and the chain's
  CR strap, ran at 110 % of the derated limit. They are 1.5 um now, at 73 %
  (fifth review, finding 22).
- The antenna diode on PD is in the cell: the kit's dantenna, 4 x 4 um, because
  the model's transient stops at smaller sizes (doc/stage_bias.rst, section
  Antenna diode). make antenna runs the kit's antenna deck on the block, which
  passes all 31 rules in the run of 91a6dcb, and tests/antenna_tests.tcl holds a
  copy without the diode and with a long Metal4 stub on PD to fail on Ant.b.
- The BIAS route. RF's BIAS end sits in the corner above QR, about 55 um from B's
  pad, with 0.54 fF of wiring. B's extracted capacitance in the block is 17.96 fF,
  the array's own, and the parent's route from BIAS to B adds an estimated 3 to
  6 fF (doc/stage_bias.rst, section B, C and BIAS).

Fourth review: the array as drawn
---------------------------------

The fourth review read the plan, the schematic, the mismatch study and npn_array
against the kit before the array was grown (Design review of the stage bias cell
plan, section Fourth review: the array as drawn). Its findings 14 to 18 are
covered by npn_array with degeneration, the test cell npn_mirror_degen and
attempt D of doc/mismatch_study.rst. The figures come from the runs named in
doc/output_array.rst and doc/mismatch_study.rst, on commit 526e3fc.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 22 10

   * - No.
     - Finding and failing case
     - Severity
     - Fix, or reason for none
     - Test or run
     - Status
   * - 14
     - The bypass is inductive at 80 GHz on the kit's cap_rfcmim, and no check saw
       it, because cap_cmim has no inductance and the extraction gives no net any.
     - serious
     - The study judges B and D on cap_rfcmim, D with the stack, plates and buses
       that lib/rf_parasitics.py measures on the drawn shapes, and runs D's
       inductances at two and three times the bar rule as well.
     - make study-mismatch (attempts bypassed_rf, strip, strip_caps, strip_bare,
       strip_l2, strip_l3); tests rf_parasitics.* and degen.sp_*.
     - Run. B on cap_rfcmim reads 0.84 + j2.93 ohm at 80 GHz, D's halves with
       their stack 1.66 - j2.97 ohm. D keeps MSG at 12.27 dB against 12.45 dB
       without degeneration. The bar rule reads 2.4 to 3 times below cap_rfcmim's
       own feed (four listed misses).
   * - 15
     - Eight 17 um caps do not fit over a 6.7 um pitch.
     - serious
     - Each bypass is two 7 x 14 um halves over its own unit, fed at the middle,
       on a row re-pitched to 8.65 um. The extracted B and C capacitance to GND
       stays under npn_mirror's, and the area is given by part.
     - drc, lvs and pex of npn_mirror_degen; signoff's area figure; the
       extracted capacitance in doc/output_array.rst.
     - Run. B to GND 10.09 fF (11.56 before), C 16.46 fF (17.50), with 7.06 and
       8.24 fF more to the emitter plates. 4058 um2, 620 um2 over the plan's
       share for the array and its bypass.
   * - 16
     - A DC star would carry the 80 GHz emitter current.
     - serious
     - The halves' bottom plates sit on two Metal5 ground sheets, joined at the
       row's ends and stitched to the ring there. Only the resistors' far ends
       reach the return bus and its star.
     - lvs of npn_mirror_degen (GND is one net); the study's copies take the
       sheets as ideal ground.
     - Drawn. The sheets' own inductance is not modelled.
   * - 17
     - The base bus was a DC wire along the row, fed from one end.
     - serious
     - B and C rise to TopMetal2 pads at a column in the row's centre, QR stands
       at the row's end, and the C bus narrows away from the centre. The ladders'
       R and L go into the study's copies.
     - degen.sp_h21 and degen.sp_msg (the extracted array against one unit);
       attempt strip against strip_caps.
     - Run. The buses and stacks cost 0.6 % of \|h21\| and no MSG against one unit.
       The C ladder's inductance is what brings the real part at B down to
       5.29 ohm, and below zero at three times the bar rule.
   * - 18
     - Electromigration was sized at 105 C with no margin.
     - serious
     - Every conductor of the array holds the kit's limit derated to 125 C at
       8.8 mA. At 140 C none does, and the table gives the life instead.
     - The electromigration table of doc/output_array.rst.
     - Open in part. The C bus lasts 4.2 years at a constant 140 C with 8.8 mA
       and 2.7 years with 25 % more under drive.

The review's minor points: QR now stands at the row's end, and by hand it runs
0.13 K cooler than the outputs' mean, +0.10 % of ratio at 27 C (doc/output_array.rst,
section Heating between units). The emitter return puts QR's far end 0.032 mV
above the outputs' mean, +0.013 % (section Emitter return). The ground return at
the MOS sources and the lead from XCD to RF belong to the stage bias cell's layout:
the chain's and the lone NMOS devices' rings join the array's ring, not its
emitter return bus, so the array's 9 mA stays off the MOS sources, and the lead
from XCD to RF is 6.5 um of TopMetal1 (doc/stage_bias.rst, section MB at
80 GHz).

Fifth review: the cell as drawn, and the way to its area row
-------------------------------------------------------------

The fifth review read the plan with its area section, the block's notes, the cell
script and the schematic against the kit, after the cell was drawn and signed off
at 9619.3 um2 (Design review of the stage bias cell plan, section Fifth review).
Findings 19 and 22 are repaired in the cell now. Findings 20, 21 and 23 concern
the area attempts, which come later, and stay open until they are recorded.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 22 10

   * - No.
     - Finding and failing case
     - Severity
     - Fix, or reason for none
     - Test or run
     - Status
   * - 19
     - The upper bypass halves reached the gain stage's ground only through the
       2 um joins at the row's ends. The few picohenries there, seen eight times
       by each unit, anti-resonate with the lower halves and dip |h21| near
       75 GHz, and the sign-off run has no inductance to see it.
     - serious
     - Six Metal5 stitches, 3.05 x 13.2 um, cross the slot between neighbouring
       outputs, none at the column. By the bar rule the shared inductance falls
       from 4.78 to 0.95 pH (from 4.89 to 1.63 pH with the stitches' mutual
       inductance by hand). lib/rf_parasitics.py measures joins, stitches and
       sheet runs, and study/mismatch/strip_copy.tcl puts them into the copies
       as a ladder.
     - make test: notch.* (the notch reader), degen.notch_1x and _2x,
       degen.h21_grounded_1x and _2x, degen.unstitched_dip_1x and _2x,
       degen.msg_plain, and the same stage_bias.* tests on the block's own
       extracted array; make feed-ground for the real part at B at every
       corner; B's and C's extracted capacitance in doc/output_array.rst.
     - Met at the rule: no notch from 40 to 120 GHz, |h21| at 80 GHz within
       0.1 % of grounded halves, MSG 0.19 dB under the array without
       degeneration, real part at B at least 2.97 ohm (make feed-ground on
       6b0bf24), B +1.9 % and C +4.8 % in npn_mirror_degen (+4.6 % in the
       block).
       Missed at twice the rule: a notch at 88 GHz, 7.4 % deep (listed misses
       degen.notch_2x and stage_bias.notch_2x), and in scratch runs of the
       block's copy the real part at B falls to -1.48 ohm at 3 of 21
       conditions. The copy without stitches dips at 73.0 GHz against 77.6 GHz
       by hand. Runs of make test on a64583f.
   * - 20
     - The lower band under the array is not free: the emitter resistors, their
       straps and stacks, the return bus, the star and B's stack fill it, and a
       net that leaves the strip left there crosses B and C.
     - serious
     - The plan strikes the lower band as a lever and ranks the rest. No device
       moves into the strip before the area attempts.
     - Each area attempt reports B's and C's extracted capacitance beside its
       area.
     - Open until the area attempts. Today B is 18.31 fF and C 26.64 fF in the
       block (doc/stage_bias.rst, section B, C and BIAS).
   * - 21
     - 6000 um2 cannot be reached with what must stay: the array is 93.1 x
       43.6 um, and the floor of the plan's analysis is near 6760 um2.
     - serious
     - The stretch row stays printed as missed with its best figure,
       plan:stretch:area in signoff/pending, until three recorded attempts make
       it out of reach or one meets it.
     - The area by part of each attempt against the floor of the plan's
       analysis.
     - Open. 9619.3 um2 today, no attempt made yet.
   * - 22
     - MH's path was sized for its running current, not for the 0.57 mA that RF
       draws through it with the collector supply off, and QR's 1.1 mA ran at
       110 % of the limit derated to 125 C in two 1.0 um Metal3 straps.
     - minor
     - XMH's straps, rails and source strip, its taps (6 Via3 cuts where there was
       one), the VDD feed from a Metal4 bar over the chain's ring and the MB
       track and column to RF's head are sized for 0.6 mA at the limit derated
       to 125 C. XMC's straps and the chain's CR and VDD straps are 1.5 um,
       XMC's source rail is doubled on Metal2, and CR's trunk is 2.0 um.
     - The electromigration table of doc/stage_bias.rst, with cut counts from
       make build/rf/stage_bias.txt and currents from the dc bench at vcc = 0.
     - Met. With C at 0 V XMH carries at most 583 uA (ff_wcs, 125 C, 3.6 V, the dc
       bench at vcc = 0 on the extracted netlist of 15b8ec9), and its path uses
       at most 73 % of the derated limit. QR's path uses at most 92 % (QC's
       Metal3 down the corner). VDD must land along the ring's upper side or on
       the bar.
   * - 23
     - B's capacitance test reads B in the cell alone, so an attempt that moves
       BIAS away from B's pad lengthens the parent's route without failing it.
     - minor
     - Each area attempt records BIAS's distance to B's pad and the route's
       estimated capacitance, and none lengthens it.
     - One extraction with a drawn stub from BIAS to B against the estimate.
     - Open until the area attempts. BIAS lies about 55 um from B's pad today
       (doc/stage_bias.rst, section B, C and BIAS).

Sixth review: the layout of the block
-------------------------------------

A fresh reviewer got the specification table, the plan, the built layout of the
block (build/gds/stage_bias.gds of commit 72ad8ed) with its extracted netlist and
schematic, and the benches, but none of our notes or earlier reviews. It tried to
break the block on the emitter bus and ground return, the heating between QR and
the array, electromigration at 8 mA, coupling from B and C into MB and CR, and
what the planned faults cannot see. It measured the drawn shapes with its own
KLayout scripts, ran the dc bench and AC runs of the extracted netlist at tt,
27 C, 3.3 V (the dc bench also at ff_wcs, 125 C and ff_bcs, -40 C), the kit's DRC
on the block, and one planted copy through signoff's drc, lvs and extraction. The
thermal field, the inductance of B's and C's buses and the route from BIAS are
its hand estimates. Its findings are numbered L1 to L7 here, apart from the plan's
review, with the reviewer's own severities (high, medium, low, none). Its scripts
stayed outside the repository, and the figures below are from its report.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 22 10

   * - No.
     - Finding and failing case
     - Severity
     - Fix, or reason for none
     - Test or run
     - Status
   * - L1
     - The emitter bus and ground return. The extracted netlist carries the
       emitter and ground wiring, so finding 11's premise of an ideal bus does
       not hold for it, but every npn13G2 terminal sits at its net's labelled
       hub rather than at the device. At tt, 27 C, 3.3 V the ratio is +0.36 % on
       the schematic, +0.68 % extracted and +0.38 % with every emitter and ground
       wire resistor shorted. QR's path is about 0.9 ohm above a unit's.
     - none
     - None needed. The star's place balances QR at the row's end.
     - The ratio rows in the sign-off run; make emitter-return (finding 11).
     - Holds.
   * - L2
     - Heating between QR and the array. By a point-source model QR runs 0.20 K
       cooler than the array's mean. The kit's model gives Vbe -0.77 mV/K at
       1 mA, and 1 K on QR's dtemp moves the ratio by 0.28 %.
     - none
     - The heating note now quotes the simulated 0.28 % a kelvin instead of a
       figure from -2 mV/K (doc/stage_bias.rst, section Heating).
     - The reviewer's dtemp runs on the extracted netlist.
     - Holds, +0.06 %.
   * - L3
     - Electromigration in C's Metal2 tree. Each step of the stepped trunk
       carries 1.0 mA/um at 8.8 mA, 100 % of the kit's limit derated to 125 C
       and 150 % at the array's 140 C, with nothing left for the stage's driven
       current.
     - high
     - C on a TopMetal tree from the column, or the Metal2 trunk doubled on
       Metal3, within C's 5 % capacitance allowance. Until then the life at
       140 C is stated, as the plan allows.
     - The electromigration table of doc/output_array.rst (finding 18).
     - Open. 4.2 years at 140 C and 8.8 mA, 2.7 years driven.
   * - L4
     - Every 1.2 um path that carries a unit's whole current (C finger, emitter
       Metal4, ground finger, QR's QC and emitter) and the 2 um emitter rppd run
       at 92 % at 125 C and 138 % at 140 C. The vias: C's 16 TopVia1 at 79 % and
       118 %, the star's 64 Via3 and Via4 at 77 % and 116 %, each emitter's
       8-cut stacks at 103 % at 140 C.
     - medium
     - Paths of 1.8 um, 24 TopVia1 on C, 80 cuts at the star and 12 per
       emitter stack. A wider rppd must be matched on QR's four segments.
     - The electromigration tables of doc/output_array.rst and
       doc/stage_bias.rst.
     - Open. Each meets the limit derated to 125 C.
   * - L5
     - MH with the collector supply off. 0.57 mA (ff_wcs, 125 C, 3.6 V, vcc = 0)
       leaves XMH's drain through 2 Via1 cuts and 0.4 um Metal1 strips, 142 % of
       the limit derated to 125 C. Finding 22 sized XMH's straps, rails and taps
       but not the device's own drain strips.
     - low
     - Four or more Via1 along each drain strip and a wider drain Metal1 in
       mos_devices, or the note states how long the state may last.
     - The electromigration table of doc/stage_bias.rst (VDD.xmh_strip).
     - Not a fault. Each of the two drain strips has 2 Via1 cuts, 4 in all, and
       each strip's current splits both ways from the bus, so the cuts and the
       strips' Metal1 use 73 % of the derated limit, as the table gives. A
       recount on the layout of 7b34706 agreed (lib/rf_parasitics.py with the
       second strip added, on branch mh-drain). A 2.0 um drain bus with 5 cuts
       a strip (29 %) was drawn there in 1c1f736 and passed drc, lvs and pex,
       and was not merged, because the cell meets the limit without it.
   * - L6
     - What the faults cannot see. A copy with 14 of C's 16 TopVia1 and 60 of
       the star's 64 Via3 and Via4 removed passed signoff's drc and lvs, and
       its extraction moved the ratio from +0.684 % to +0.651 % only, with the
       vias at 314 % and 619 % of the kit's 105 C limit. By reasoning, the same
       holds for narrowed paths, missing stitches in the upper ground sheet, a
       changed B or C distribution (every unit's terminal hangs on one hub), a
       wrong order in the MOS chain and QR moved out of the row.
     - medium
     - An electromigration check on the drawn shapes (widths and cuts of C, B,
       GND, each emitter, QC and MH's path at the row's current) that fails
       above the derated limit, with the via removal planted as its fault. The
       stitches are held by the notch tests of make test (finding 19).
     - None yet for widths and cuts; degen.notch_1x and stage_bias.notch_1x for
       the stitches.
     - Open.
   * - L7
     - BIAS lands 77 um (Manhattan) from B's pad, so the parent's route hangs on
       B's side of RF: 6 fF of route takes the feed from 300 to about 222 ohm at
       80 GHz and adds about 6 % to B's 95 fF. The zfeed row cannot see it.
     - medium
     - RF beside B's pad, with the long wire on MB's decoupled side, or the
       route's capacitance in the feed bench. Finding 23 holds BIAS's distance
       in the area attempts.
     - The area attempts' records (finding 23).
     - Open.

The reviewer also found the coupling from B and C into MB and CR small: 0.045 fF
from C to MB and none extracted from B to MB or CR, and with 1 V at 80 GHz on B,
MB moves 6.4 mV and CR 2.7 mV, mostly ground bounce of the extracted ground mesh,
which has no inductance. B's 1 um Metal2 bus (2.7 ohm to the outer units, 15 to
30 pH by hand) and C's Metal2 staircase are not the plan's TopMetal tree; the
RF copies of make test carry them as one ladder from the column and do not show
each unit's share.

The faults on the block, each planted by the sign-off run in a copy and caught
in the faults check of the sign-off run of 0bb65b8 (doc/stage_bias.rst, section
Faults):

.. list-table::
   :header-rows: 1
   :widths: 22 34 22 22

   * - Entry
     - Planted
     - Must fail
     - Caught
   * - dummy_removed
     - one NMOS dummy of ref_mirror erased
     - lvs:ref_mirror
     - yes
   * - dummy_removed_block
     - one dummy of the block's chain erased
     - lvs:stage_bias
     - yes
   * - ring_segment
     - every ntap ring without its top side
     - make ring-check
     - yes
   * - ring_segment_block
     - the same patch, read on the block's line
     - make ring-check, stage_bias
     - yes
   * - npn_mirror_1to6
     - the block's array at six units
     - make layout-iout, row iout (tool: row, not spec:iout)
     - yes, 6.016 mA least
   * - feed_short_zfeed
     - Metal1 across RF
     - make layout-zfeed, row zfeed (tool: row, not spec:zfeed)
     - yes, 2.018 ohm
   * - feed_short_lvs
     - the same patch
     - lvs:stage_bias
     - yes

What was not run
----------------

- Case 1 at other corners, temperatures and supplies, with other MH sizes, and
  with C open (an off supply of high impedance) rather than at 0 V.
- Case 2 with the collectors loaded as in the stage, with the feed or a matching
  network at B, at other corners, and with cap_cmim in place of the ideal
  capacitor.
- Case 3 at other corners and temperatures.
- The first review's own rough runs, whose figures the first table quotes.

# ankerbias

ankerbias is a Magic Tcl library of layout primitives for the IHP SG13G2 process and the blocks drawn with it. The first block is a per-stage bias cell for millimetre-wave npn13G2 driver stages, which scales a 100 uA reference through a two-stage sg13_hv mirror and a 1:8 npn mirror to 8.0 mA in an eight-unit output array. The specification is signoff/ankerbias.limits.toml, and doc/design_review.rst keeps the review findings with the test that covers each.

## Library

The package `ankerbias` lives in lib/ and is loaded in Magic, started with the kit's magicrc, by `lappend auto_path lib` and `package require ankerbias`. Each generator takes a Tcl dict, draws into the current cell and returns the boxes of its terminals. A bad parameter stops with an error that names it, before anything is drawn.

| Generator | Draws | Parameters | State |
|---|---|---|---|
| npn_array | npn13G2 units (Nx=1) in a row, the reference unit at a given slot with its own collector and base, output collector and base buses on Metal2, emitter bus on Metal3, closed ptap ring. With degeneration, every unit over its own rppd emitter resistor, each output's resistor bypassed by two cap_cmim halves fed at their middle over Metal5 ground sheets that stitches between the units join across the slot of B and C, B and C raised to TopMetal2 at a column in the row's centre, and one return bus with a star point (doc/output_array.rst) | units (output units, at least 1; even with degeneration), reference (slot 0 to units, default the centre; 0 with degeneration), origin, degeneration (ohm of 2 um rppd a unit, 100 to 553), bypass (w l of each MIM half, TopMetal1 plates 1.65 um apart), pitch (at least 6.7 um and the plate's width plus 1.65 um) | built, test cells npn_mirror and npn_mirror_degen |
| mos_mirror | sg13_hv_nmos or sg13_hv_pmos units in rows of shared diffusion, a dummy at both ends of every row, every other row flipped so that neighbours share a Metal1 source rail or gate rail (Metal2 gate buses where a row has several gate nets), drain buses on Metal2 over the diffusion, one Metal3 strap a net across the middle of the rows, ptap ring (NMOS) or ntap ring with its NWell (PMOS) tied to the source rails | kind (nmos, pmos), w and l of a unit (at least 0.30 um and the kit's 0.45 or 0.40 um, on the 0.005 um grid; w at least 0.60 n - 0.30 um for n drain nets in a row), rows (one pattern a row, such as "D A B B A D"), ratio (units a device, such as A 10 B 1), nets (terminal S, GA, DA and so on to net name), straps (their order, left to right; the gate net's strap must land on its rail), strap (width, at least 0.5 um), strap_widths (a net's own strap width, such as CR 1.5, at least 0.5 um), origin | built, test cells ref_mirror, mirror_min and mos_singles |
| mos_devices | lone sg13_hv devices, each a row of its fingers between two dummies with mos_mirror's rails, buses and a Metal3 strap for its drain, gate and source, side by side in lines inside one ring on the bulk net; sources on the bulk join the ring through the rails | kind, bulk (the ring's net, default GND or VDD), devices (a dict each: name, w, l, dummy_l (default l), fingers, nets D G S, strap, rail, rail_metal2 (1 doubles the source rail on Metal2 with Via1 all along), source_metal (Metal1 width over each source strip between two fingers, from 0.4 um up to 0.4 + 2 (l - 0.18) um)), lines (device names a line, bottom up), origin | built, test cell mos_singles |
| guard_ring | closed ptap or ntap ring of a given width outside a box, each side in diffusion, a contact row 0.3 um inside it (0.16 um contacts at the kit's 0.34 um pitch) and Metal1 over the whole outer length, so every corner is drawn twice | box (on the 0.005 um grid), kind (ptap, ntap), width (at least 1.0 um, on the grid), well (ntap only: fill puts NWell over the ring and all it encloses, as a PMOS well tie; ring puts it over the ring only, as a guard ring around NMOS or npn devices, and needs a box of at least 1.22 um each way for NW.b) | built, test cell rings, drawn by npn_array, mos_mirror, mos_devices and the rppd and cmim test cells |
| rppd_resistor | straight rppd or rhigh segments of the kit's PCell (with its EXTBlock), side by side 1.0 um apart, in series or in parallel, joined at their heads in Metal1 pads 1.0 um tall | material (rppd, rhigh), segments (at least 1), connection (series, parallel), w (at least 0.50 um, on the 0.005 um grid), and either l (at least 0.50 um for rppd and 0.96 um for rhigh, on the grid) or r (ohm a segment, from which it computes l on the grid and returns it), origin | built, test cells feed_resistor, base_resistor, passive_min and mos_singles (rhigh) |
| cmim_array | cap_cmim units of the kit's PCell in rows and columns 1.2 um apart, one Metal5 bottom plate with a tab below the array, one TopMetal1 sheet over all top plates (at least 1.64 um each way, TM1.a) | rows, columns (at least 1), w and l of a unit (at least 1.14 um, on the grid, 1.30 to 5625 um2), origin, tab (below or none) | built, test cells decap, passive_min and npn_mirror_degen |

In a mos_mirror row, the strips between gates alternate source and drain, starting and ending with a source, so gates 2k and 2k+1 share one drain. Each such pair must be one device, or a dummy beside a device, and the generator refuses any other pattern. A dummy's gate and source are on the source net and its drain is on the drain of the device beside it, so LVS counts every dummy. A one-finger device of mos_devices ends on a dummy with no partner, whose far strip is tied to the source, so that dummy is shorted and LVS drops it. The source rail, gate rail and drain buses lie beside and over the gates rather than beside the rows, which took ref_mirror from 4931 to 2540 um2 (doc/ref_mirror.rst).

The npn13G2 device is the kit's KLayout PCell (library SG13_dev), written to build/gds/kit/npn13G2.gds by lib/kit_devices.py and read into Magic with `gds readonly true`, because Magic's own npn generator writes GDS that the kit's DRC deck refuses. The rppd, rhigh and cap_cmim devices come the same way, because Magic writes rppd and rhigh without the EXTBlock layer that the kit's LVS needs. rppd_resistor and cmim_array ask lib/kit_devices.py (through KLayout) for each size they draw, once, into build/gds/kit/, with a text file of the boxes they route to.

rppd_resistor computes the length of a segment from the kit's rppd subcircuit at its typical sheet resistance: R = 260 l / (w + 0.006) + 2 x 35 / w ohm, with w and l in um, rounded to the 0.005 um grid. At w = 2 um, 300 ohm gives l = 2.045 um (300.05 ohm). For rhigh it is R = 1360 l / (w - 0.04) + 2 x 80 / w ohm.

## Cells

| Cell | Layout | Schematic | Ports |
|---|---|---|---|
| npn_mirror | cells/npn_mirror.tcl | netlist/npn_mirror.spice | C (output collectors), B (output bases), CR (reference collector), BR (reference base), GND (emitters, substrate and ring) |
| npn_mirror4 | cells/npn_mirror4.tcl | netlist/npn_mirror4.spice | as npn_mirror, with four output units (the 1:4 stage of the reference design) |
| npn_mirror2 | cells/npn_mirror2.tcl | netlist/npn_mirror2.spice | as npn_mirror, with two output units and the reference at the end of the row, slot 0 (the 1:2 stage of the reference design) |
| npn_mirror_degen | cells/npn_mirror_degen.tcl | netlist/npn_mirror_degen.spice | C, B (TopMetal2 pads at the row's centre), CR, BR, GND (the ground sheets and ring), ER and EM (QR's emitter and the middle of its resistor), E0 to E7 (the output emitters): the stage bias cell's output array as the mismatch study chose it (attempt D) |
| ref_mirror | cells/ref_mirror.tcl | netlist/ref_mirror.spice | IREF (100 uA in), OUT (1.0 mA out), VDD, GND |
| mirror_min | cells/mirror_min.tcl | netlist/mirror_min.spice | NG, NOUT, GND (1:1 NMOS mirror), PG, POUT, VDD (1:1 PMOS mirror) |
| mos_singles | cells/mos_singles.tcl | netlist/mos_singles.spice | a pin for each terminal of the stage bias cell's lone MOS devices (MC_D, MC_G, MC_S and so on), PA_G, PB_G, PA_D, PB_D (a pair with a gate net each), RPD_A, RPD_B (the rhigh pull-down), GND, VDD (doc/mos_singles.rst) |
| rings | cells/rings.tcl | netlist/rings.spice | C, B, E (one npn13G2 unit), GND (its ptap ring), GUARD (an ntap guard ring round that, NWell over the ring only), S, D, G (one sg13_hv_pmos of 2/1 um), VDD (its ntap well tie) |
| feed_resistor | cells/feed_resistor.tcl | netlist/feed_resistor.spice | MB, BIAS (the ends of the 300 ohm base feed RF), GND (ptap ring and substrate) |
| base_resistor | cells/base_resistor.tcl | netlist/base_resistor.spice | MB, BR (the ends of the 2.4 kohm reference base resistor RR, eight segments identical to RF in series), GND |
| decap | cells/decap.tcl | netlist/decap.spice | MB (TopMetal1 top plate), GND (Metal5 bottom plate, tied to the ptap ring) |
| passive_min | cells/passive_min.tcl | netlist/passive_min.spice | RA, RB (two 0.5 x 0.5 um rppd segments in parallel), CT (top plate of two 1.14 x 1.145 um cap_cmim units), GND (bottom plate and ring) |
| stage_bias | cells/stage_bias.tcl | netlist/stage_bias.spice | VDD, GND, IREF (100 uA in), PD (power-down, active high, from a CMOS gate with fast edges), BIAS (base feed), B (array base), C (array collector) |

stage_bias is the stage bias cell. The MOS chain of ref_mirror sets 1.0 mA in the npn reference QR, whose collector an sg13_hv_nmos cascode holds near 1.4 V, also with C at 0 V. The helper MH drives the mirror bus MB, which feeds QR through RR and the eight-unit array through RF and BIAS. PD opens the IREF path and pulls every inner node to a rail. cells/stage_bias.tcl draws it from the generators (doc/stage_bias.rst, section Layout, with its floor plan, area by part, MB at 80 GHz and electromigration table), and signoff holds its extracted netlist with R and C to each row of the specification through the benches dc, supply, pd, open, feed, loop and startup (bench/*.sp, and bench/loop.tcl, which breaks the loop at MH's gate and reads its gain by double injection). Magic's resistance extraction stops at any diode, so make extracts stage_bias_nodiode, the same layout without the antenna diode on PD, and adds the diode's line back (build/extracted/stage_bias_own.spice), which signoff's pex check holds to the whole schematic. `make char-stage_bias` writes the same runs on the schematic into build/char/, with the transient benches pdstep (PD released and asserted) and loopstep (steps of BIAS current and IREF). XCC, 0.60 pF of cap_cmim from CR to QR's base, compensates the loop. Every array unit and QR sit over 200 ohm of rppd, and each array unit's resistor is bypassed by two 7 x 14 um halves of cap_cmim (0.30 pF), which brings the 3-sigma ratio into the 8 % row and keeps the array's gain at 80 GHz. doc/mismatch_study.rst records the attempts that led there, the last of them on the kit's RF MIM model with the parasitics of the drawn array, and `make study-mismatch` reruns them. bench/feed_hand.tcl compares the simulated zfeed with the reference design's base impedances (`make feed-hand`, run by make test on the sign-off run's values). doc/stage_bias.rst gives the design, the layout, the operating point, the hand calculation that each dc figure, zfeed and the start-up time are held to, the ringing that the phase margin is held to, and every row's worst figure on the schematic and on the extracted netlist with the run that made it. `make char-parasitics` runs copies of the extracted netlist with the wiring of some nets taken out (study/extracted/parasitic_copy.awk), which show the parasitics that move a figure. signoff renames the benches' nodesets on the npn13G2 thermal nodes for the extracted netlist, so `make open-own` (run by make test) reads the stretch row iref_open from the sign-off run's own decks with the names given back (bench/open_own.tcl), and `make feed-own` the rows zfeed and zin_b_positive from its feed decks. Because Magic's node names change from build to build, the feed bench's operating point can fail at a condition without the nodesets, so ankerbias:spec:zfeed stands in signoff/pending with a reason that starts with 'tool:', and make feed-own holds the row in its place.

ref_mirror is the MOS half of the stage bias cell. A 1:10 sg13_hv_nmos mirror of 2/8 um units in four rows takes IREF down to 10 uA, and a 1:100 sg13_hv_pmos mirror of 2/2 um units in four rows takes that up to 1.0 mA, in 2540 um2 with nothing drawn above Metal3. It is extracted with wire resistance. doc/ref_mirror.rst gives its floor plan and its figures over corners, supply and mismatch, with the runs that made them.
mirror_min draws both kinds of mirror at mos_mirror's least unit (0.30 um wide, 0.45 um long for NMOS and 0.40 um for PMOS), each device in a row of its own because a 0.30 um row has room for one drain bus, so the sign-off run checks the generator at its limits too.

mos_singles holds the stage bias cell's lone MOS devices (XMC, MH, the cascode stack, the power-down switches and the pull-downs) at the block's sizes, split into fingers, with their dummies, and the rhigh pull-down XRPD. doc/mos_singles.rst gives the finger split, the dummies, the current of each strap and the area by group.

feed_resistor and base_resistor are RF and RR as the stage bias cell will draw them: segments 2 um wide and 2.045 um long. The width keeps the segments' mismatch small, and the kit's PCell gives such a segment a current limit of 2.4 mA (1.2 mA a um of width), above the 1 mA that RF could carry with the collector supply off.

decap is the decoupling of the mirror bus MB: 2 x 4 units of 13 x 13 um, 2.04 pF by the kit's coefficients. At 80 GHz that is 1.0 ohm, so the base sees RF (300 ohm) and little else, and at 1 GHz it is still 78 ohm. The bottom plate is on GND, so its capacitance to the substrate costs nothing. Its 52 x 26 um sit on Metal5 and TopMetal1, so in the stage bias cell it can lie over the mirrors. The loop compensation of the stage bias cell may change its size, which rows and columns set.

passive_min draws both generators at their least sizes and in the arrangements the other cells leave out (parallel segments, a row of units), so the sign-off run checks them at their limits. Its first run found that a TopMetal1 sheet over units of 1.14 um, together with the PCell's own top metal, was narrower than TM1.a and left a notch, so cmim_array now covers the PCell's top metal and grows the sheet to 1.64 um.

rings is the test cell of guard_ring, with one ring of each use. Its PMOS well stands 5 um from the guard ring, because the first DRC run found the 1.2 um between two NWells of different nets below NW.b1 (1.8 um).

npn_mirror_degen is the output array of the stage bias cell as doc/mismatch_study.rst chose it: 200 ohm of rppd under every unit and QR, and across each output's resistor two 7 x 14 um cap_cmim halves, one above and one below the unit, fed at the middle through a stack from the emitter to a TopMetal1 plate. doc/output_array.rst gives its floor plan, the extracted B and C capacitance, the emitter return, the heating between units and the electromigration table. Its cell script writes the stacks, plates, bus pieces and ground-sheet pieces (joins, stitches and runs of the upper sheet) that lib/rf_parasitics.py measures (build/gds/npn_mirror_degen.rf), and `make build/rf/npn_mirror_degen.txt` writes their R and L, which study/mismatch/strip_copy.tcl adds with the kit's cap_rfcmim to copies of the schematic or of the extracted array, the upper sheet as a ladder from the upper halves to the lower sheet (`--no-stitches` leaves the stitches out, `--grounded-halves` puts every half on ground).

The collector straps, the collector bus and the emitter bus of npn_mirror, npn_mirror4 and npn_mirror2 are sized for the kit's electromigration limits at 105 C with 1.0 mA a unit. All twelve test cells, stage_bias and stage_bias_nodiode pass drc, lvs and pex in the sign-off run. No spec row simulates the test cells, because the rows belong to the stage bias cell. The bench bench/ref_mirror.sp characterises ref_mirror outside the sign-off, through `make char-ref_mirror` (add NETLIST=--schematic for the schematic).

## Ring-presence check

Extraction can't see a missing guard-ring segment, because the rest of the ring still joins its net, so lib/ring_presence.py (KLayout Python) checks the rings on the drawn layers of a built GDS:

    klayout -zz -r lib/ring_presence.py -rd gds=build/gds/rings.gds -rd expected=tests/cases/ring_presence_expected.txt

It takes every npn13G2 emitter window (EmWind) and every MOS gate (GatPoly over Activ, PMOS in NWell, sg13_hv under ThickGateOx) from the flattened top cell. Tap diffusion follows the kit's LVS: ptap is Activ in pSD outside NWell and PWell.block, ntap is Activ in NWell outside pSD and nSD.block, and neither runs under GatPoly. A ring is closed when its tap diffusion, the Metal1 over it and the contacts on that same Metal1 go round the device without a break. Each contact is grown by 0.5 um on every side and the grown contacts must overlap all the way round, so a gap in the contact row may reach 1.0 um, in x and in y at once across a corner.

Every emitter and NMOS gate must lie in a closed ptap ring (on the same nBuLay when it sits in an isolated PWell), and every PMOS gate in a closed ntap ring on its own NWell. The check prints one line a device, then a last line with the counts. It fails on a device outside every closed ring of its kind (naming where the open ring is broken and in which layers), a ring of the wrong kind, a gate that straddles the NWell edge, a device across a ring's diffusion, no device, no closed ring, device counts that differ from the cell's line in tests/cases/ring_presence_expected.txt, and a missing or unreadable input. Shapes that touch only at a corner point count as apart. It measures no width or overlap, which DRC checks, so a ring joined through a 5 nm neck passes it (a listed miss in tests/misses.txt).

`make ring-check` runs it on every cell of the library, with reports in build/ring_presence/. The cells that hold npn13G2 or MOS devices (stage_bias, npn_mirror, npn_mirror4, npn_mirror2, npn_mirror_degen, ref_mirror, mirror_min, mos_singles, rings) must pass it. In the rppd and cmim cells it must find no device and complain of nothing else. The fault ring_segment (tests/faults/ring_segment.patch) leaves the top side out of every ntap ring. drc and lvs still pass on it, and the sign-off run must see `make ring-check` fail with "outside every closed ntap ring".

## Tools

The project needs the tools of the `chip` machine: Magic 8.3, KLayout 0.30, netgen 1.5, ngspice 45, tclsh 8.6, GNU make and the IHP SG13G2 kit 0.3.0 under `$PDK_ROOT`. Sign-off is the machine's `signoff` command. Its DRC is the kit's KLayout deck. Its LVS extracts with Magic and matches with netgen, so no KLayout LVS run is claimed anywhere here. The last line of `signoff run` gives the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means every failing item is on signoff/pending, which lists what is not met or not built yet.

## Commands

On a fresh machine of this kind, `bash .ci/run` installs make, tcl and mawk from Debian, then runs the tests and the sign-off with an empty HOME. The two commands behind it are:

| Command | Does |
|---|---|
| `make` | builds everything that signoff/ankerbias.toml names: every layout, stage_bias_nodiode and its schematic, and the block's extracted netlist (build/extracted/stage_bias_own.spice), so that `signoff run signoff/ankerbias.toml` can follow |
| `make signoff` | builds as `make` does and runs `signoff run signoff/ankerbias.toml` whole, printing its time |
| `make test` | runs our own tests (`tclsh tests/run.tcl`, last line "N passed, N failed"), then `make ring-check`, `make antenna`, `make signoff`, `make feed-hand`, `make open-own`, `make feed-own`, `make feed-ground` and `make emitter-return` |
| `make ring-check` | runs the ring-presence check on every cell of the library |
| `make layout-iout`, `make layout-zfeed` | run the dc bench at tt over -40/27/125 C and 3.0/3.3/3.6 V, or the feed bench at tt over the three temperatures, through `signoff sim` on signoff's own RC extraction of stage_bias_nodiode (decks in build/bench/, made from bench/dc.sp and bench/feed.sp), rerun the decks with the thermal nodesets given back and hold iout_ma to the row iout or zfeed_ohm to the row zfeed; the faults npn_mirror_1to6 and feed_short_zfeed are caught here, because the block's own netlist comes from `signoff extract`, which refuses a layout that does not match its schematic |
| `make antenna` | runs the kit's antenna rules (its KLayout DRC runner with `--antenna_only`), which signoff does not run, on stage_bias in build/antenna; lib/antenna_check.py reads the report and fails on any violation, a missing or unreadable report, a report without the deck's antenna categories, and a runner that fails or times out (doc/stage_bias.rst, section Antenna diode) |
| `make char-ref_mirror` | simulates ref_mirror at every corner, -40/27/125 C and 3.0/3.3/3.6 V, and over 40 and 300 mismatch samples at tt, with `signoff sim`, into build/char/ |
| `make char-stage_bias` | runs the stage_bias benches dc, supply, pd, open, feed, loop and startup on the schematic with `signoff sim` at every condition of their rows and over 40 mismatch samples at tt, pdstep at every corner, -40/27/125 C and 3.0/3.6 V, and loopstep at tt, 27 C, 3.3 V, into build/char/, then the feed hand check on the feed values |
| `make study-mismatch` | runs the attempts of doc/mismatch_study.rst (study/mismatch/*.patch on the schematic, and attempt D's copies written by study/mismatch/strip_copy.tcl from build/rf/npn_mirror_degen.txt) through the dc, feed, gain and headroom benches into build/study/, then QR's r and 300 mismatch samples of four attempts |
| `make build/rf/npn_mirror_degen.txt` | measures the drawn array's stacks, plates and buses with lib/rf_parasitics.py at the kit's typical resistances |
| `make emitter-return` | measures the array's emitter paths, QR's middle EM and the return to the star on the drawn shapes with lib/emitter_return.py, puts that network in place of Magic's in a copy of the block's extracted netlist (bench/emitter_copy.tcl), runs the dc bench on the copy at every condition of iout, ratio_typ and ratio_all, and prints the figures beside the extracted netlist's (bench/emitter_judge.tcl), failing on a value past a row's limits or a missing figure |
| `make feed-hand` | runs bench/feed_hand.tcl on tests/cases/reference_base_impedances.txt and the zfeed values of the last sign-off run |
| `make open-own` | reruns the open bench's decks of the last sign-off run with the npn13G2 thermal nodesets that signoff renames, and holds iout_ua to the iref_open row's limit (bench/open_own.tcl) |
| `make feed-own` | reruns the feed bench's decks of the last sign-off run in the same way, and holds zfeed_ohm and rin_b_min_ohm to the least that the rows zfeed and zin_b_positive allow (bench/open_own.tcl --feed) |
| `make char-parasitics` | simulates copies of the block's extracted netlist with the wiring resistance or capacitance of some nets taken out, each at the condition where the figure it explains falls, into build/char/parasitics/ |
| `make build/rf/stage_bias.txt` | measures the block's array (as for npn_mirror_degen), MB's lead from RF to XCD, the cuts on QR's 1.0 mA path and those on MH's path from VDD to RF's head with lib/rf_parasitics.py |
| `make feed-ground` | runs the feed bench at every condition of the row zin_b_positive on a copy of the block's extracted netlist that carries the drawn array's buses, stacks, plates and ground sheets (study/mismatch/strip_copy.tcl on build/rf/stage_bias.txt), and fails unless the least real part at B is positive at all 21 |

Our tests check every generator parameter against its limit and a garbled value (tests/cases/*_params.txt, mos_devices and rhigh included), build npn_mirror at 8 and at 3 output units and read the emitter count back from the GDS with the ring-presence check, build two small mirrors with mos_mirror and count their devices and dummies in Magic's extracted netlist against the row patterns, simulate the extracted feed_resistor, base_resistor and decap (the netlists of `signoff extract`) in ngspice at tt and 27 C with bench/rppd_value.sp and bench/cmim_value.sp and hold them to 300 ohm and 2.4 kohm within 1 % and to the hand value of 2044.64 fF within 3 %, check that bench/figure.tcl (which reads those figures) fails on a missing, repeated, garbled or NaN figure and an empty output and decides just inside and just past the tolerance on both sides, check the ring-presence check on the built rings cell, on cells that tests/cases/ring_cases.tcl breaks from it (an erased side, an erased corner, Metal1 and contact gaps, an npn in an ntap ring, a PMOS in a ptap ring, a PMOS well that the ring does not tap, no ring, no device, an empty cell, and two nested open rings broken in both orders) and on small cells that tests/cases/ring_synthetic.py draws in GDS layers (a contact gap just inside and just past 1.0 um, rings that lean on the contacts of a tap beside them, nSD.block and PWell.block over a ring, an isolated PWell, a gate across the NWell edge, devices across a ring, rings in subcells, and clean rings), and on counts one more and one less than the cell holds, a garbled and a missing GDS, and garbled, repeated, missing, unlisted and Latin-1 expected lists, run the stage_bias dc and supply benches on the schematic at tt, 27 C and 3.3 V with plain ngspice and hold iout_ma, ratio_dev_pct, bias_pct and iout_change_pct to the hand values of doc/stage_bias.rst, check that vce_max_v picks QR with C at 0 V and the array with C at 1.5 V, run bench/pd_step.sp there and hold QR's collector to 1.6 V after PD falls and the output to 5 % above its running current after either edge, run the feed and startup benches there and hold zfeed, its reactance and the start-up time to the hand values of doc/stage_bias.rst, hold the array's |h21| and MSG at 80 GHz from bench/array_gain.sp to one degenerated unit's S-parameters from bench/unit_gain.sp, hold XPB's source-drain voltage from bench/headroom.sp to the rail less v(CR) and its vdsat between half and all of its gate overdrive, hold QR's incremental resistance from bench/unit_r.sp to the hand value of doc/mismatch_study.rst, check that a copy of the startup bench whose point limit lies under a run's length stops with no figure, run bench/loop.tcl and the loopstep bench on the schematic and on a copy without XCC and hold the ringing at CR after a step of BIAS current to the second-order loop of the measured margin, test the loop break (bench/loop_gain.tcl) on the schematic and on an extraction-like netlist and its refusals, the double-injection algebra against a known loop and a swapped probe, and the phase margin on sampled loops just inside and past 45 degrees, with a right-half-plane pole and with two crossings in both orders, test the ringing read (bench/ringing.tcl) on damped cosines and bad waveform files, test the feed hand check on the least ratio and the least zfeed in both orders, a hand value and missing or garbled inputs, and that the dc, gain, headroom and unit_r benches give no figure on a netlist without the cell, with a garbled value or that is missing (a value left empty is a listed miss for dc and headroom, because ngspice reads it without an error), check that bench/sample_stats.awk (the mean and sigma of a mismatch run) gives the hand values of a two-log case in both orders and fails on a figure missing from one log, a garbled value, an empty log and a missing file, and check that lib/kit_devices.py and the Magic batch wrapper fail on bad input. They also measure strips and via stacks of known sheets and cuts with lib/rf_parasitics.py against hand values at the high and typical corners, make it refuse a missing net, a strip that leaves its shape, an empty via level, garbled and missing GDS, spec, LEF and extraction rules, and compare its bar rule with cap_rfcmim's own feed inductance (four listed misses, the rule reads 2.4 to 3 times lower), check that study/mismatch/strip_copy.tcl writes the expected ladders, plates, halves and upper ground sheet (with and without the stitches, and with the halves grounded at their plates) from a hand-written table, takes caps on pieces of the emitter and ground nets, and refuses missing or garbled entries, a missing stitch, caps on two grounds, a netlist without units or bypass caps and a device after the caps, simulate the extracted npn_mirror_degen with bench/array_rc.sp and hold each emitter resistor to 200.25 ohm within 1 % and each bypass to 297.36 fF within 3 %, and hold the array's |h21| and MSG at 80 GHz (bench/array_sp.sp, on the extracted array with the study's parasitics and without Magic's wiring capacitance) to one schematic unit's (bench/unit_gain_rf.sp) within 5 % and 0.3 dB. They read |h21| from 40 to 120 GHz (bench/array_sp.sp on npn_mirror_degen, bench/cell_sp.sp on the block biased by itself) on copies with the upper ground sheet, without its stitches and with the halves grounded at their plates, at one, two and three times the bar rule, and hold: no notch between 60 and 100 GHz with the stitches (a local minimum of |h21| that recovers by 0.5 %, bench/notch.tcl), |h21| at 80 GHz within 5 % of the grounded copy, MSG at 80 GHz within 0.5 dB of one unit without degeneration (bench/unit_plain.sp), and the unstitched copy's dip within 10 % of the hand value of the two branches (doc/output_array.rst, section Upper ground sheet); bench/notch.tcl itself is tested on hand-written sweeps with a notch just inside and outside each band edge, a recovery just under and over 0.5 %, dips deeper first and last, and broken files. They also test the loop break on MH's fingers over several pieces of CR as Magic's resistance extraction names them, in both orders, bench/open_own.tcl (the greatest of two runs in both orders, a value just inside and just past the row's 5 uA, and a missing folder, a deck without the renamed nodeset, a node still unknown, a garbled value and a missing or incomplete limits file; with --feed the least of two runs in both orders, zfeed just inside and past 100 ohm and rin_b just inside and past 0 ohm, a row's limit read from a second file, a missing folder and a garbled value) and study/extracted/parasitic_copy.awk (the wiring of one net taken out and the rest kept, an unknown net, an unknown kind and no nets). They run the kit's antenna deck on the block and on the layout without the diode, which must pass, and on copies with tests/cases/antenna_pd_stub.patch (no diode and a 4 um Metal4 stub on PD), which must fail at 1400 and 760 um of stub and pass at 600 um against the hand figure of 692.5 um, and test lib/antenna_check.py on hand-written reports (one violation, clean, missing, empty, garbled, truncated, no antenna categories, one lacking, another top cell) and on a stand-in runner that exits non-zero or runs past its time limit. They also hold lib/emitter_return.py's path and return on a drawn Metal2 bar with its via stacks to the hand values at the typical and high corners within 1 %, make it refuse a missing net label, an open return, a missing resistor, two taps, a unit count other than the caller's, and garbled and missing GDS, check that bench/emitter_copy.tcl drops Magic's resistors of the emitter nets and EM, moves the far heads and adds the network on a made-up netlist and refuses a missing reference, unit resistor, array, second pair, GND port and tap and a garbled or missing input, and check that bench/emitter_judge.tcl holds iout, ratio_typ and ratio_all just inside and just past each limit, picks the least and greatest with the greater first and last, and fails on a missing condition on either side, a garbled, NaN or repeated value and missing or incomplete files. study/extracted/magic_drops.py, which solves Magic's own resistors of those paths, is held to hand values on the made-up netlist. A case that fails today is listed in tests/misses.txt and counted apart. They also test bench/open_own.tcl with --dc on the least and greatest iout_ma in both orders, values just inside and past 7.2 and 8.8 mA, a nodeset on a unit that the cell's netlist lacks (left out) and on one that it names but the deck does not hold (refused), and a missing folder and a garbled value. The sign-off run also plants the faults of tests/faults/ in copies (doc/stage_bias.rst, section Faults): dummy_removed and dummy_removed_block (one NMOS dummy erased in ref_mirror and in the block), on which lvs must fail; ring_segment and ring_segment_block, on which the ring-presence check must fail in any cell and in the block; feed_short_lvs, Metal1 across RF, on which lvs of the block must fail; and npn_mirror_1to6 (the block's array at six units) and feed_short_zfeed (the same short), which `make layout-iout` and `make layout-zfeed` must fail.

A whole sign-off run (lock, drc, lvs and pex of the twelve test cells, stage_bias and stage_bias_nodiode, the spec rows on stage_bias's extracted netlist with R and C and their 40 mismatch samples, and the faults dummy_removed and ring_segment) took 1196 s on the layout and netlists of commit 6b0bf24 on an 8-core machine, run by hand on 2026-12-21 as `make signoff` while our tests ran beside it. The spec rows took 1129 s of it, and the whole run misses the aim of 15 minutes by 296 s: the startup transients, the feed and open benches and the dc bench's 166 operating points on a netlist of 2712 wiring resistors. The faults took 66 s. With the block's five fault entries the run of commit 0bb65b8 (`make signoff`, 2026-12-21, beside two other workers' runs) took 2122 s, the faults 147 s of it. On the layout of commit c2e6e52 the same run took 1051 s by itself. `make feed-ground` adds about 3 minutes to `make test`. `make emitter-return` took 12 min 15 s on commit 93a0f62 with its own dc run of the extracted netlist beside the copy's, while the unit tests ran beside it; after a sign-off run it reads that run's values and runs the copy alone. In `.ci/run` on a clean clone of commit 0cd66a9 (the same layout and netlists) the sign-off run took 1265 s, the spec rows 1177 s of it, and the whole of `.ci/run` 1778 s, as printed on the line "signoff run took N s" and by time. Before the layout, on the schematic of commit a4f5643, the run took 149 s and the whole of `.ci/run` 732 s. doc/passives.rst gives the figures of the resistor and decoupling cells from the run of commit e4e0751, which the later runs repeat.

# ankerbias

ankerbias is a Magic Tcl library of layout primitives for the IHP SG13G2 process and the blocks drawn with it. The first block will be a per-stage bias cell for millimetre-wave npn13G2 driver stages, which scales a 100 uA reference through a two-stage sg13_hv mirror and a 1:8 npn mirror to 8.0 mA in an eight-unit output array. The specification is signoff/ankerbias.limits.toml, and doc/design_review.rst keeps the review findings with the test that covers each.

## Library

The package `ankerbias` lives in lib/ and is loaded in Magic, started with the kit's magicrc, by `lappend auto_path lib` and `package require ankerbias`. Each generator takes a Tcl dict, draws into the current cell and returns the boxes of its terminals. A bad parameter stops with an error that names it, before anything is drawn.

| Generator | Draws | Parameters | State |
|---|---|---|---|
| npn_array | npn13G2 units (Nx=1) in a row, the reference unit at a given slot with its own collector and base, output collector and base buses on Metal2, emitter bus on Metal3, closed ptap ring | units (output units, at least 1), reference (slot 0 to units, default the centre), origin | built, test cell npn_mirror |
| guard_ring | closed ptap ring of a given width outside a box, contacts 0.3 um inside the diffusion | box, kind (ptap), width (at least 1.0 um) | drawn by npn_array, no test cell of its own yet |
| mos_mirror, rppd_resistor, cmim_array | | | not built yet |

The npn13G2 device is the kit's KLayout PCell (library SG13_dev), written to build/gds/kit/npn13G2.gds by lib/kit_devices.py and read into Magic with `gds readonly true`, because Magic's own npn generator writes GDS that the kit's DRC deck refuses.

## Cells

| Cell | Layout | Schematic | Ports |
|---|---|---|---|
| npn_mirror | cells/npn_mirror.tcl | netlist/npn_mirror.spice | C (output collectors), B (output bases), CR (reference collector), BR (reference base), GND (emitters, substrate and ring) |
| npn_mirror4 | cells/npn_mirror4.tcl | netlist/npn_mirror4.spice | as npn_mirror, with four output units (the 1:4 stage of the reference design) |

The collector straps, the collector bus and the emitter bus are sized for the kit's electromigration limits at 105 C with 1.0 mA a unit. Both cells pass drc, lvs and pex in the sign-off run. No bench simulates them yet, because the spec rows belong to the stage bias cell.

## Tools

The project needs the tools of the `chip` machine: Magic 8.3, KLayout 0.30, netgen 1.5, ngspice 45, tclsh 8.6, GNU make and the IHP SG13G2 kit 0.3.0 under `$PDK_ROOT`. Sign-off is the machine's `signoff` command. Its DRC is the kit's KLayout deck. Its LVS extracts with Magic and matches with netgen, so no KLayout LVS run is claimed anywhere here. The last line of `signoff run` gives the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means every failing item is on signoff/pending, which lists what is not met or not built yet.

## Commands

On a fresh machine of this kind, `bash .ci/run` installs make and tcl from Debian, then runs the tests and the sign-off with an empty HOME. The two commands behind it are:

| Command | Does |
|---|---|
| `make signoff` | builds every layout into build/ and runs `signoff run signoff/ankerbias.toml` whole, printing its time |
| `make test` | runs our own tests (`tclsh tests/run.tcl`, last line "N passed, N failed") and then `make signoff` |

Our tests check every generator parameter against its limit and a garbled value (tests/cases/*_params.txt), build npn_mirror at 8 and at 3 output units and read the emitter count back from the GDS, and check that the emitter counter and the Magic batch wrapper fail on bad input. A case that fails today is listed in tests/misses.txt and counted apart.

A whole sign-off run of the two test cells (lock, drc, lvs, pex and the open spec rows) took 15 s in `.ci/run` on a clean clone on an 8-core machine, as printed on the line "signoff run took N s".

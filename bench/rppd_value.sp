Resistance of an extracted rppd cell between its first two ports, tt and 27 C
* tests/run.tcl puts the cell's name for CELL on the XDUT line of a copy of this deck, and runs it beside
* the extracted netlist dut.spice and the kit's .spiceinit. The cell's ports are the two ends and the substrate
* (GND). 0.1 V keeps the model's field term small.
.lib cornerRES.lib res_typ
.include dut.spice
.temp 27

VP a 0 0.1
XDUT a 0 0 CELL

.control
set num_threads=1
op
let r_ohm = 0.1 / (-i(vp))
print r_ohm
.endc
.end

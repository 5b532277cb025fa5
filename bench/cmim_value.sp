Capacitance of an extracted cap_cmim cell between its two ports at 1 MHz, tt and 27 C
* tests/run.tcl puts the cell's name for CELL on the XDUT line of a copy of this deck, and runs it beside
* the extracted netlist dut.spice and the kit's .spiceinit. The cell's ports are the top plate and GND.
.lib cornerCAP.lib cap_typ
.include dut.spice
.temp 27

VP top 0 dc 0 ac 1
XDUT top 0 CELL

.control
set num_threads=1
ac lin 1 1meg 1meg
let c_ff = 1e15 * imag(-i(vp)) / (2 * pi * 1e6)
print c_ff
.endc
.end

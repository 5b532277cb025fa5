Emitter resistors and bypass caps of an extracted degenerated array, tt and 27 C
* tests/run.tcl puts the cell's name for CELL on the XDUT line of a copy of this deck, and runs it beside the
* extracted netlist dut.spice and the kit's .spiceinit. Every emitter is driven alike and B and C follow them,
* so neither the couplings between emitters nor the units' own junctions carry current. At 1 GHz the bypass
* carries a quadrature current that the 200 ohm beside it can't give.
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.include dut.spice
.temp 27

VBC bc 0 dc 0 ac 1
VER er 0 dc 0.1
VE0 e0 0 dc 0.1 ac 1
VE1 e1 0 dc 0.1 ac 1
VE2 e2 0 dc 0.1 ac 1
VE3 e3 0 dc 0.1 ac 1
VE4 e4 0 dc 0.1 ac 1
VE5 e5 0 dc 0.1 ac 1
VE6 e6 0 dc 0.1 ac 1
VE7 e7 0 dc 0.1 ac 1
XDUT bc bc 0 0 0 er em e0 e1 e2 e3 e4 e5 e6 e7 CELL

.control
set num_threads=1
op
let r_er_ohm = 0.1 / (-i(ver))
let r_e0_ohm = 0.1 / (-i(ve0))
let r_e1_ohm = 0.1 / (-i(ve1))
let r_e2_ohm = 0.1 / (-i(ve2))
let r_e3_ohm = 0.1 / (-i(ve3))
let r_e4_ohm = 0.1 / (-i(ve4))
let r_e5_ohm = 0.1 / (-i(ve5))
let r_e6_ohm = 0.1 / (-i(ve6))
let r_e7_ohm = 0.1 / (-i(ve7))
print r_er_ohm r_e0_ohm r_e1_ohm r_e2_ohm r_e3_ohm r_e4_ohm r_e5_ohm r_e6_ohm r_e7_ohm

ac lin 1 1g 1g
let scale = 1e15 / (2 * pi * 1e9)
let c_e0_ff = scale * imag(-i(ve0))
let c_e1_ff = scale * imag(-i(ve1))
let c_e2_ff = scale * imag(-i(ve2))
let c_e3_ff = scale * imag(-i(ve3))
let c_e4_ff = scale * imag(-i(ve4))
let c_e5_ff = scale * imag(-i(ve5))
let c_e6_ff = scale * imag(-i(ve6))
let c_e7_ff = scale * imag(-i(ve7))
print c_e0_ff c_e1_ff c_e2_ff c_e3_ff c_e4_ff c_e5_ff c_e6_ff c_e7_ff
.endc
.end

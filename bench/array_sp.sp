Degenerated npn array from 40 to 120 GHz by S-parameters: short-circuit current gain and MSG at 1 mA a unit and 1.5 V
* tests/run.tcl puts the cell's name for CELL on the XDUT line of a copy of this deck and runs it beside dut.spice,
* a copy of the extracted array with the RF parasitics of the study (study/mismatch/strip_copy.tcl), with the
* typical libraries and 27 C. QR's base and collector sit on ground, so it stays off.
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include dut.spice
.temp 27

* BIAS
IBB 0 bb 40u
LBB bb b 1m
VCC vcc 0 1.5
LCC vcc c 1m

* PORTS
VP1 p1 0 DC 0 AC 0 portnum 1 z0 50
CP1 p1 b 1
VP2 p2 0 DC 0 AC 0 portnum 2 z0 50
CP2 p2 c 1

XDUT c b 0 0 0 er em e0 e1 e2 e3 e4 e5 e6 e7 CELL

.control
set num_threads=1

* The base current is scaled until the array's collectors carry 8 mA
let trim = 0
while trim < 8
  op
  let ibb = @ibb[dc] * 8e-3 / i(lcc)
  alter ibb dc = ibb
  let trim = trim + 1
end
op
let iunit_ma = 1e3 * i(lcc) / 8
print iunit_ma

* 0.5 GHz steps, so point 80 is 80 GHz
sp lin 161 40g 120g
let h21_sweep = mag(-2 * s_2_1 / ((1 - s_1_1) * (1 + s_2_2) + s_1_2 * s_2_1))
let msg_sweep = 10 * log10(mag(s_2_1) / mag(s_1_2))
wrdata h21.dat h21_sweep
let h21 = h21_sweep[80]
let msg_db = msg_sweep[80]
let f80_ghz = real(frequency[80]) / 1e9
print f80_ghz h21 msg_db
.endc
.end

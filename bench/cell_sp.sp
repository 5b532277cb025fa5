Stage bias cell's output array from 40 to 120 GHz by S-parameters, biased by the cell
* tests/run.tcl puts the cell's name for CELL on the XDUT line of a copy of this deck and runs it beside dut.spice,
* a copy of the extracted cell with the RF parasitics of the drawn array (study/mismatch/strip_copy.tcl). The cell
* sets the array's current from IREF, C sits at 1.5 V, and BIAS joins B for DC only, as in the feed bench.
.lib cornerMOShv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerDIO.lib dio_tt
.include dut.spice
.option reltol=1e-4 rshunt=1e12
.temp 27

* SUPPLIES
VDD vdd 0 3.3
VPD pd 0 0
VREF sref 0 3.3
IREF sref iref 100u
LFEED bias b 1m
VCC vcc 0 1.5
LCC vcc c 1m

* PORTS
VP1 p1 0 DC 0 AC 0 portnum 1 z0 50
CP1 p1 b 1
VP2 p2 0 DC 0 AC 0 portnum 2 z0 50
CP2 p2 c 1

XDUT vdd 0 iref pd bias b c CELL

* Thermal nodes near their running rise, as in the dc bench
.nodeset v(xdut.xqr.t)=15 v(xdut.xq0.t)=15 v(xdut.xq1.t)=15 v(xdut.xq2.t)=15 v(xdut.xq3.t)=15 v(xdut.xq4.t)=15
+ v(xdut.xq5.t)=15 v(xdut.xq6.t)=15 v(xdut.xq7.t)=15

.control
set num_threads=1
op
let iout_ma = 1e3 * i(lcc)
print iout_ma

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

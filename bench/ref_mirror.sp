ref_mirror characterisation, 1.0 mA out of OUT at 1.9 and 2.1 V

* SUPPLIES
* IREF has its own bench supply, so the current of VDD is the cell's alone.
VDD vdd 0 {vdd}
VREF sref 0 {vdd}
IREF sref irefm {iref}
VIREF irefm iref 0
VOUT out 0 1.9

XDUT iref out vdd 0 ref_mirror

.control
set num_threads=1

* Made here in the const plot, so the last op can still read it.
let iout_3v0 = 0

* OUT AT 1.9 V
op
let ibranch = -i(vdd) - i(vout)
let iout_1v9_ma = 1e3 * i(vout)
let ratio_dev_pct = 100 * (i(vout) / (10 * i(viref)) - 1)
let ibranch_ua = 1e6 * ibranch
let nmos_dev_pct = 100 * (ibranch / (i(viref) / 10) - 1)
let pmos_dev_pct = 100 * (i(vout) / (100 * ibranch) - 1)
let v_iref_v = v(iref)
let v_pg_v = v(xdut.pg)
print iout_1v9_ma ratio_dev_pct ibranch_ua nmos_dev_pct pmos_dev_pct v_iref_v v_pg_v

* OUT AT 2.1 V
alter vout dc = 2.1
op
let iout_2v1_ma = 1e3 * i(vout)
let ratio_dev_2v1_pct = 100 * (i(vout) / (10 * i(viref)) - 1)
print iout_2v1_ma ratio_dev_2v1_pct

* RAIL FROM 3.0 TO 3.6 V
alter vout dc = 1.9
alter vdd dc = 3.0
op
let iout_3v0_ma = 1e3 * i(vout)
let const.iout_3v0 = i(vout)
print iout_3v0_ma
alter vdd dc = 3.6
op
let iout_3v6_ma = 1e3 * i(vout)
let iout_change_pct = 100 * (i(vout) / iout_3v0 - 1)
print iout_3v6_ma iout_change_pct
.endc
.end

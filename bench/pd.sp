stage_bias power-down: current into VDD, C and IREF with PD high

* REFERENCE
* The reference is a bench sg13_hv_pmos mirror from its own supply at the rail, so its compliance ends at
* VDD and the cell must block the current rather than sink it. The ideal sink sets 100 uA in the diode.
VREF sref 0 {vdd}
XREFD rg rg sref sref sg13_hv_pmos w=20u l=2u ng=1 m=1
IREFD rg 0 {iref}
XREFO irefm rg sref sref sg13_hv_pmos w=20u l=2u ng=1 m=1
VIREF irefm iref 0

* SUPPLIES
VDD vdd 0 {vdd}
VC c 0 {vcc}
* PD at 3.0 V, its least high level, up to 0.6 V below the rail
VPD pd 0 3.0
VFEED bias b 0

XDUT vdd 0 iref pd bias b c stage_bias

.control
set num_threads=1
op
let ivdd_ua = -1e6 * i(vdd)
let ic_ua = -1e6 * i(vc)
let iiref_ua = 1e6 * i(viref)
let ipd_ua = ivdd_ua + ic_ua + iiref_ua
print ipd_ua
let v_iref_v = v(iref)
let v_cr_v = v(xdut.cr)
let v_mb_v = v(xdut.mb)
let v_b_v = v(b)
let v_pg_v = v(xdut.pg)
let v_ng_v = v(xdut.ng)
let v_vg_v = v(xdut.vg)
let v_qc_v = v(xdut.qc)
print ivdd_ua ic_ua iiref_ua v_iref_v v_cr_v v_mb_v v_b_v v_pg_v v_ng_v v_vg_v v_qc_v
.endc
.end

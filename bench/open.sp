stage_bias with the IREF pin open: output current with PD low

* SUPPLIES
VDD vdd 0 {vdd}
VC c 0 {vcc}
VPD pd 0 0
VFEED bias b 0

XDUT vdd 0 iref pd bias b c stage_bias

* With the pin open, Newton's first guess decides whether the HBT model converges at some corners, so the
* operating point starts from IREF at 0 V, where the NMOS diode leaves it, and with every npn13G2 thermal
* node held at the 0 K rise of an idle device (without it the degenerated array failed at 11 of 28 conditions).
.nodeset v(iref)=0
+ v(xdut.xqr.t)=0 v(xdut.xq0.t)=0 v(xdut.xq1.t)=0 v(xdut.xq2.t)=0 v(xdut.xq3.t)=0 v(xdut.xq4.t)=0 v(xdut.xq5.t)=0 v(xdut.xq6.t)=0 v(xdut.xq7.t)=0

.control
set num_threads=1
op
let iout_ua = -1e6 * i(vc)
print iout_ua
let ivdd_ua = -1e6 * i(vdd)
let v_iref_v = v(iref)
let v_cr_v = v(xdut.cr)
let v_mb_v = v(xdut.mb)
let v_vg_v = v(xdut.vg)
print ivdd_ua v_iref_v v_cr_v v_mb_v v_vg_v
.endc
.end

stage_bias supply change: output current with VDD stepped from 3.0 to 3.6 V

* SUPPLIES
* The deck steps VDD itself, so the corner's own supply only sets the IREF bench supply.
VDD vdd 0 3.0
VREF sref 0 {vdd}
IREF sref iref {iref}
VC c 0 {vcc}
VPD pd 0 0
VFEED bias b 0

XDUT vdd 0 iref pd bias b c stage_bias

* Newton's first guess puts every npn13G2 thermal node at 0 K, and from there the self-heating can run away
* to NaN (QR at ff_wcs, -40 C once XCC was added, the degenerated array at 3 of 63 dc conditions). The
* operating point therefore starts with the thermal nodes near their running rise of 15 K and CR at 2.0 V.
.nodeset v(xdut.cr)=2.0
+ v(xdut.xqr.t)=15 v(xdut.xq0.t)=15 v(xdut.xq1.t)=15 v(xdut.xq2.t)=15 v(xdut.xq3.t)=15 v(xdut.xq4.t)=15 v(xdut.xq5.t)=15 v(xdut.xq6.t)=15 v(xdut.xq7.t)=15

.control
set num_threads=1

* Made here in the const plot, so the second op can still read it.
let iout_3v0 = 0

op
let iout_3v0_ma = -1e3 * i(vc)
let const.iout_3v0 = -i(vc)
print iout_3v0_ma
alter vdd dc = 3.6
op
let iout_3v6_ma = -1e3 * i(vc)
let iout_change_pct = 100 * (-i(vc) / iout_3v0 - 1)
print iout_3v6_ma iout_change_pct
.endc
.end

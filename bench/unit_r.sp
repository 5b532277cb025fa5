stage_bias: incremental resistance of QR at 1 mA, for the sigma formula of the mismatch study

* SUPPLIES
* As in the dc bench. IREF steps by 1 %, and QR's base-emitter voltage over its current is r, the junction,
* the model's own emitter and base resistance and the self-heating at DC together.
VDD vdd 0 {vdd}
VREF sref 0 {vdd}
IREF sref iref {iref}
VC c 0 {vcc}
VPD pd 0 0
VFEED bias b 0

XDUT vdd 0 iref pd bias b c stage_bias

.nodeset v(xdut.cr)=2.0
+ v(xdut.xqr.t)=15 v(xdut.xq0.t)=15 v(xdut.xq1.t)=15 v(xdut.xq2.t)=15 v(xdut.xq3.t)=15 v(xdut.xq4.t)=15 v(xdut.xq5.t)=15 v(xdut.xq6.t)=15 v(xdut.xq7.t)=15

.control
set num_threads=1
op
let vbe_low = v(xdut.br) - v(xdut.er)
let iqr_low = @q.xdut.xqr.qnpn13g2[ic]
let re_qr_ohm = v(xdut.er) / iqr_low
let iqr_ma = 1e3 * iqr_low
print iqr_ma re_qr_ohm

* The second operating point is a new plot, so the first one's values cross over as variables
set vbe_low = "$&vbe_low"
set iqr_low = "$&iqr_low"
let istep = 1.01 * @iref[dc]
alter iref dc = istep
op
let vbe_high = v(xdut.br) - v(xdut.er)
let iqr_high = @q.xdut.xqr.qnpn13g2[ic]
let r_qr_ohm = (vbe_high - $vbe_low) / (iqr_high - $iqr_low)
print r_qr_ohm
.endc
.end

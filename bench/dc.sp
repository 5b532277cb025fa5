stage_bias dc operating point: output current, npn ratio, bias share and collector-emitter voltages

* SUPPLIES
* IREF hangs off its own bench supply, so the VDD source carries the cell's current alone and IREF is
* counted once. BIAS is joined to B through a 0 V source that reads the feed current.
VDD vdd 0 {vdd}
VREF sref 0 {vdd}
IREF sref irefm {iref}
VIREF irefm iref 0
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
op

* FIGURES
let iout = -i(vc)
let iqr = @q.xdut.xqr.qnpn13g2[ic]
let iout_ma = 1e3 * iout
let iqr_ma = 1e3 * iqr
let ratio_dev_pct = 100 * (iout / (8 * iqr) - 1)
let bias_pct = 100 * (-i(vdd) + i(viref)) / iout
let vce_qr_v = v(xdut.qc)
let vce_out_v = v(c)
let vce_max_v = vce_qr_v
if vce_out_v > vce_max_v
  let vce_max_v = vce_out_v
end
print iout_ma ratio_dev_pct bias_pct vce_max_v

* OPERATING POINT
let ivdd_ma = -1e3 * i(vdd)
let ifeed_ua = 1e6 * i(vfeed)
let v_iref_v = v(iref)
let v_cr_v = v(xdut.cr)
let v_mb_v = v(xdut.mb)
let v_b_v = v(b)
let v_vg_v = v(xdut.vg)
let v_z_v = v(xdut.z)
let v_pg_v = v(xdut.pg)
print iqr_ma ivdd_ma ifeed_ua vce_qr_v vce_out_v v_iref_v v_cr_v v_mb_v v_b_v v_vg_v v_z_v v_pg_v
.endc
.end

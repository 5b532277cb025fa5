stage_bias base feed: impedance into BIAS at 80 GHz, and the least real part at B

* SUPPLIES
VDD vdd 0 {vdd}
VC c 0 {vcc}
VPD pd 0 0
VREFA srefa 0 {vdd}
IREFA srefa irefa {iref}
VREFJ srefj 0 {vdd}
IREFJ srefj irefj {iref}

* FEED APART
* LDC joins B to BIAS for DC only. At 80 GHz it is some 500 Mohm, so IZF reads the feed and not the array.
XA vdd 0 irefa pd biasa ba c stage_bias
LDC biasa ba 1m
IZF 0 biasa DC 0 AC 0

* FEED JOINED
XJ vdd 0 irefj pd bj bj c stage_bias
IZB 0 bj DC 0 AC 0

* Newton's first guess puts every npn13G2 thermal node at 0 K, and from there the self-heating can run away
* to NaN (QR at ff_wcs, -40 C once XCC was added, the degenerated array at 3 of 63 dc conditions). The
* operating point therefore starts with the thermal nodes near their running rise of 15 K and CR at 2.0 V.
.nodeset v(xa.cr)=2.0 v(xj.cr)=2.0
+ v(xa.xqr.t)=15 v(xa.xq0.t)=15 v(xa.xq1.t)=15 v(xa.xq2.t)=15 v(xa.xq3.t)=15 v(xa.xq4.t)=15 v(xa.xq5.t)=15 v(xa.xq6.t)=15 v(xa.xq7.t)=15
+ v(xj.xqr.t)=15 v(xj.xq0.t)=15 v(xj.xq1.t)=15 v(xj.xq2.t)=15 v(xj.xq3.t)=15 v(xj.xq4.t)=15 v(xj.xq5.t)=15 v(xj.xq6.t)=15 v(xj.xq7.t)=15

.control
set num_threads=1
alter izf acmag=1
ac lin 1 80g 80g
let zfeed_ohm = mag(v(biasa))
let zfeed_re_ohm = real(v(biasa))
let zfeed_im_ohm = imag(v(biasa))
print zfeed_ohm zfeed_re_ohm zfeed_im_ohm

alter izf acmag=0
alter izb acmag=1
ac dec 50 100meg 100g
let rin_b = real(v(bj))
meas ac rb_min min rin_b from=100meg to=100.5g
let rin_b_min_ohm = rb_min
print rin_b_min_ohm
.endc
.end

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

* CR lies between 1.6 and 2.0 V at every corner. Starting the operating point there avoids a Newton failure
* (NaN in QR's thermal node) that the supply bench met at ff_wcs, -40 C once XCC was added.
.nodeset v(xa.cr)=1.8 v(xj.cr)=1.8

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
meas ac rb_min min rin_b from=100meg to=100g
let rin_b_min_ohm = rb_min
print rin_b_min_ohm
.endc
.end

stage_bias parts for the hand calculation: the CR leaker XLK and the MB pull-down XRPD, tt, 27 C
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.temp 27

* XLK AT CR
* Gate on the rail, drain at v(CR) of the dc bench at tt, 27 C and each rail voltage.
VG g 0 3.3
VD d 0 2.0805
XLK d g 0 0 sg13_hv_nmos w=0.3u l=20u ng=1 m=1

* XRPD AT MB
VR r 0 1.0777
XRPD r 0 0 rhigh w=0.5u l=36u b=0 m=1

.control
set num_threads=1
op
let ilk_3v3_ua = -1e6 * i(vd)
let ipd_ua = -1e6 * i(vr)
print ilk_3v3_ua ipd_ua
alter vg dc = 3.0
alter vd dc = 2.0819
op
let ilk_3v0_ua = -1e6 * i(vd)
print ilk_3v0_ua
alter vg dc = 3.6
alter vd dc = 2.0786
op
let ilk_3v6_ua = -1e6 * i(vd)
print ilk_3v6_ua
.endc
.end

Case 1 QR with VDD on and the collector supply off
.lib cornerMOShv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.temp 27

* SUPPLIES
VDD vdd 0 3.6
VC c 0 1.5
IDIODE pg 0 10u

* PMOS OUTPUT
XMPD pg pg vdd vdd sg13_hv_pmos w=2u l=2u ng=1
XMPO cr pg vdd vdd sg13_hv_pmos w=200u l=2u ng=20

* NPN REFERENCE
XRC cr cq 0 rppd w=2e-6 l=3.2e-6
VQR cq cqm 0
XQR cqm bq er 0 npn13G2 Nx=1 le=0.9u we=0.07u
XRER er 0 0 rppd w=2e-6 l=1.27e-6
XRR mb bq 0 rppd w=2e-6 l=18.2e-6

* HELPER AND MIRROR BUS
VMH vdd dmh 0
XMH dmh cr mb 0 sg13_hv_nmos w=10u l=1u ng=1
RPULL mb 0 100k
XRF mb bias 0 rppd w=2e-6 l=2.04e-6
VJOIN bias b 0

* OUTPUT ARRAY
XQ1 c b e1 0 npn13G2 Nx=1 le=0.9u we=0.07u
XQ2 c b e2 0 npn13G2 Nx=1 le=0.9u we=0.07u
XQ3 c b e3 0 npn13G2 Nx=1 le=0.9u we=0.07u
XQ4 c b e4 0 npn13G2 Nx=1 le=0.9u we=0.07u
XQ5 c b e5 0 npn13G2 Nx=1 le=0.9u we=0.07u
XQ6 c b e6 0 npn13G2 Nx=1 le=0.9u we=0.07u
XQ7 c b e7 0 npn13G2 Nx=1 le=0.9u we=0.07u
XQ8 c b e8 0 npn13G2 Nx=1 le=0.9u we=0.07u
XRE1 e1 0 0 rppd w=2e-6 l=1.27e-6
XRE2 e2 0 0 rppd w=2e-6 l=1.27e-6
XRE3 e3 0 0 rppd w=2e-6 l=1.27e-6
XRE4 e4 0 0 rppd w=2e-6 l=1.27e-6
XRE5 e5 0 0 rppd w=2e-6 l=1.27e-6
XRE6 e6 0 0 rppd w=2e-6 l=1.27e-6
XRE7 e7 0 0 rppd w=2e-6 l=1.27e-6
XRE8 e8 0 0 rppd w=2e-6 l=1.27e-6

.control
set num_threads=1

* C AT 1.5 V
op
let vce_qr = v(cq) - v(er)
print v(c) v(cr) v(mb) v(b) v(e1) v(cq) v(er) vce_qr
print i(vmh) i(vqr) i(vjoin) i(vc) i(vdd)

* C AT 0 V
alter vc dc = 0
op
let vce_qr = v(cq) - v(er)
print v(c) v(cr) v(mb) v(b) v(e1) v(cq) v(er) vce_qr
print i(vmh) i(vqr) i(vjoin) i(vc) i(vdd)
.endc
.end

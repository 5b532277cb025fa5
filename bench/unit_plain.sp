npn13G2 unit at 80 GHz by S-parameters, without degeneration
* The array without degeneration, as one unit: h21 and MSG are ratios, so eight units in parallel give the same.
* tests/run.tcl adds the typical libraries and 27 C.

* PLAIN UNIT
IBP 0 bp 5u
LBP bp bpp 1m
VPP1 pp1 0 DC 0 AC 0 portnum 1 z0 50
CPP1 pp1 bpp 1
VCP cp 0 1.5
LCP cp cpp 1m
VPP2 pp2 0 DC 0 AC 0 portnum 2 z0 50
CPP2 pp2 cpp 1
XQP cpp bpp 0 0 npn13G2 Nx=1 le=0.9u we=0.07u

.control
set num_threads=1

* BIAS
* The base current is scaled until the collector carries 1 mA.
let trim = 0
while trim < 8
  op
  let ibp = @ibp[dc] * 1e-3 / i(lcp)
  alter ibp dc = ibp
  let trim = trim + 1
end
op
let ic_plain_ma = 1e3 * i(lcp)
print ic_plain_ma

sp lin 1 80g 80g
let h21_plain = mag(-2 * s_2_1 / ((1 - s_1_1) * (1 + s_2_2) + s_1_2 * s_2_1))
let msg_plain_db = 10 * log10(mag(s_2_1) / mag(s_1_2))
print h21_plain msg_plain_db
.endc
.end

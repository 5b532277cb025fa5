npn13G2 unit at 80 GHz by S-parameters: short-circuit current gain and MSG of the array's degenerated unit
* A second method for the gain bench, which reads Y-parameters of the whole array in the cell. h21 and MSG are
* ratios, so one unit gives the figures of eight in parallel. tests/run.tcl adds the typical libraries and 27 C.

* DEGENERATED UNIT
IBD 0 bd 5u
LBD bd bpd 1m
VPD1 pd1 0 DC 0 AC 0 portnum 1 z0 50
CPD1 pd1 bpd 1
VCD cd 0 1.5
LCD cd cpd 1m
VPD2 pd2 0 DC 0 AC 0 portnum 2 z0 50
CPD2 pd2 cpd 1
XQD cpd bpd ed 0 npn13G2 Nx=1 le=0.9u we=0.07u
XRE ed 0 0 rppd w=2u l=1.275u b=0 m=1
XCE ed 0 cap_cmim w=16u l=16u m=1

.control
set num_threads=1

* BIAS
* Each base current is scaled until its collector carries 1 mA.
let trim = 0
while trim < 8
  op
  let ibd = @ibd[dc] * 1e-3 / i(lcd)
  alter ibd dc = ibd
  let trim = trim + 1
end
op
let ic_degen_ma = 1e3 * i(lcd)
print ic_degen_ma

sp lin 1 80g 80g
let h21_degen = mag(-2 * s_2_1 / ((1 - s_1_1) * (1 + s_2_2) + s_1_2 * s_2_1))
let msg_degen_db = 10 * log10(mag(s_2_1) / mag(s_1_2))
print h21_degen msg_degen_db
.endc
.end

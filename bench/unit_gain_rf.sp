npn13G2 unit at 80 GHz by S-parameters, its bypass on the kit's RF MIM model with the drawn stack and plate
* One schematic unit of the degenerated array, each bypass half a cap_rfcmim of 7 x 14 um behind the emitter
* stack and its TopMetal1 plate. tests/run.tcl adds the typical libraries, 27 C and the .param lines of the stack
* and plate from the parasitics table of the drawn array (unit 0).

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
RST ed st {stack_r}
LST st plate {stack_l}
RUP plate up1 {up_r}
LUP up1 up {up_l}
RDN plate dn1 {down_r}
LDN dn1 dn {down_l}
XCU up 0 0 cap_rfcmim w=7u l=14u wfeed=5.8u
XCL dn 0 0 cap_rfcmim w=7u l=14u wfeed=5.8u

.control
set num_threads=1

* BIAS
* The base current is scaled until the collector carries 1 mA.
let trim = 0
while trim < 8
  op
  let ibd = @ibd[dc] * 1e-3 / i(lcd)
  alter ibd dc = ibd
  let trim = trim + 1
end
op
let ic_unit_ma = 1e3 * i(lcd)
print ic_unit_ma

sp lin 1 80g 80g
let h21_unit = mag(-2 * s_2_1 / ((1 - s_1_1) * (1 + s_2_2) + s_1_2 * s_2_1))
let msg_unit_db = 10 * log10(mag(s_2_1) / mag(s_1_2))
print h21_unit msg_unit_db
.endc
.end

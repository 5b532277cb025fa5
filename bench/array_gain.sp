stage_bias output array at 80 GHz: short-circuit current gain and MSG at 1 mA a unit and VCC

* BIAS
* The cell biases its own array. LDC joins B to BIAS for DC only, so the two-port from B to C holds the array,
* its emitter network and nothing of the feed. IREF is trimmed below until the array draws 8.0 mA.
VDD vdd 0 {vdd}
VREF sref 0 {vdd}
IREF sref iref {iref}
VPD pd 0 0
XDUT vdd 0 iref pd bias b c stage_bias
LDC bias b 1m

* PORTS
VP1 p1 0 DC 0 AC 0
CP1 p1 b 1
VC c 0 DC {vcc} AC 0

.nodeset v(xdut.cr)=2.0
+ v(xdut.xqr.t)=15 v(xdut.xq0.t)=15 v(xdut.xq1.t)=15 v(xdut.xq2.t)=15 v(xdut.xq3.t)=15 v(xdut.xq4.t)=15 v(xdut.xq5.t)=15 v(xdut.xq6.t)=15 v(xdut.xq7.t)=15

.control
set num_threads=1
let trim = 0
while trim < 4
  op
  let iout = -i(vc)
  let iset = @iref[dc] * 8e-3 / iout
  alter iref dc = iset
  let trim = trim + 1
end
op
let iunit_ma = -1e3 * i(vc) / 8
print iunit_ma

alter vp1 acmag=1
ac lin 1 80g 80g
let y21_ms = 1e3 * mag(i(vc))
let h21 = mag(i(vc) / i(vp1))
let h21_db = 20 * log10(h21)
print h21 h21_db y21_ms
set y21_ms = "$&y21_ms"

* MSG needs y12 from the second run, so y21 crosses over as a variable
alter vp1 acmag=0
alter vc acmag=1
ac lin 1 80g 80g
let y12_ms = 1e3 * mag(i(vp1))
let msg_db = 10 * log10($y21_ms / y12_ms)
print msg_db y12_ms
.endc
.end

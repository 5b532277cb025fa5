Case 2 base input resistance of bypassed output units
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.temp 27

.param bypass=0.4p

* BIAS LOOPS
* A high-gain loop sets each base for 1.0 mA of collector current. The 1 kH chokes
* keep the loops out of the ac result.
VC1 c1 0 1.7
VM1 c1 c1m 0
HS1 s1 0 VM1 1000
ES1 g1 0 s1 1 -1e4
VR1 1 0 1
LB1 g1 b1 1k
VC8 c8 0 1.7
VM8 c8 c8m 0
HS8 s8 0 VM8 125
ES8 g8 0 s8 1 -1e4
LB8 g8 b8 1k

* ONE UNIT WITH BYPASS
XQA c1m b1 e1 0 npn13G2 Nx=1 le=0.9u we=0.07u
XRA e1 0 0 rppd w=2e-6 l=1.27e-6
CA e1 0 {bypass}
IAC1 0 b1 dc 0 ac 1

* EIGHT UNITS WITH BYPASS
XQ1 c8m b8 e81 0 npn13G2 Nx=1 le=0.9u we=0.07u
XQ2 c8m b8 e82 0 npn13G2 Nx=1 le=0.9u we=0.07u
XQ3 c8m b8 e83 0 npn13G2 Nx=1 le=0.9u we=0.07u
XQ4 c8m b8 e84 0 npn13G2 Nx=1 le=0.9u we=0.07u
XQ5 c8m b8 e85 0 npn13G2 Nx=1 le=0.9u we=0.07u
XQ6 c8m b8 e86 0 npn13G2 Nx=1 le=0.9u we=0.07u
XQ7 c8m b8 e87 0 npn13G2 Nx=1 le=0.9u we=0.07u
XQ8 c8m b8 e88 0 npn13G2 Nx=1 le=0.9u we=0.07u
XR1 e81 0 0 rppd w=2e-6 l=1.27e-6
XR2 e82 0 0 rppd w=2e-6 l=1.27e-6
XR3 e83 0 0 rppd w=2e-6 l=1.27e-6
XR4 e84 0 0 rppd w=2e-6 l=1.27e-6
XR5 e85 0 0 rppd w=2e-6 l=1.27e-6
XR6 e86 0 0 rppd w=2e-6 l=1.27e-6
XR7 e87 0 0 rppd w=2e-6 l=1.27e-6
XR8 e88 0 0 rppd w=2e-6 l=1.27e-6
C1 e81 0 {bypass}
C2 e82 0 {bypass}
C3 e83 0 {bypass}
C4 e84 0 {bypass}
C5 e85 0 {bypass}
C6 e86 0 {bypass}
C7 e87 0 {bypass}
C8 e88 0 {bypass}
IAC8 0 b8 dc 0 ac 1

.control
set num_threads=1
op
print i(vm1) i(vm8) v(b1) v(e1) v(b8) v(e81)

* WITH BYPASS
ac dec 200 10meg 100g
let r1 = real(v(b1))
let r8 = real(v(b8))
meas ac r1_min min r1
meas ac f1_min when r1=r1_min
meas ac r8_min min r8
meas ac f8_min when r8=r8_min
meas ac r1_at20 find r1 at=20g
meas ac r1_at80 find r1 at=80g
meas ac r8_at1 find r8 at=1g
meas ac r8_at100m find r8 at=100meg
meas ac r8_at20 find r8 at=20g
meas ac r8_at80 find r8 at=80g
meas ac f8_zero1 when r8=0 cross=1
meas ac f8_zero2 when r8=0 cross=2
write case2_bypass.raw r1 r8

* WITHOUT BYPASS
alter ca c = 1e-21
alter c1 c = 1e-21
alter c2 c = 1e-21
alter c3 c = 1e-21
alter c4 c = 1e-21
alter c5 c = 1e-21
alter c6 c = 1e-21
alter c7 c = 1e-21
alter c8 c = 1e-21
ac dec 200 10meg 100g
let r1 = real(v(b1))
let r8 = real(v(b8))
meas ac r1_min min r1
meas ac r1_at20 find r1 at=20g
meas ac r1_at80 find r1 at=80g
meas ac r8_min min r8
meas ac f8_min when r8=r8_min
meas ac r8_at20 find r8 at=20g
meas ac r8_at80 find r8 at=80g
write case2_plain.raw r1 r8
.endc
.end

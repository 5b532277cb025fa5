Case 3 mismatch of the two-stage MOS mirror chain
.lib cornerMOShv.lib mos_tt_mismatch
.temp 27

VDD vdd 0 3.3

* PLAN SIZES
IA vdd na 100u
XNA1 na na 0 0 sg13_hv_nmos w=20u l=2u ng=10
XNA2 pa na 0 0 sg13_hv_nmos w=2u l=2u ng=1
VMA pa pam 0
XPA1 pam pam vdd vdd sg13_hv_pmos w=2u l=2u ng=1
XPA2 oa pam vdd vdd sg13_hv_pmos w=200u l=2u ng=100
VOA oa 0 1.9

* LARGER NMOS PAIR
IB vdd nb 100u
XNB1 nb nb 0 0 sg13_hv_nmos w=40u l=8u ng=10
XNB2 pb nb 0 0 sg13_hv_nmos w=4u l=8u ng=1
VMB pb pbm 0
XPB1 pbm pbm vdd vdd sg13_hv_pmos w=2u l=2u ng=1
XPB2 ob pbm vdd vdd sg13_hv_pmos w=200u l=2u ng=100
VOB ob 0 1.9

* LARGER NMOS PAIR AND A 3 BY 3 PMOS DIODE
* Three series units of 2/2 um in each of three branches keep the diode at the
* unit's W/L, so the 100 units of the output still set the ratio.
IC vdd nc 100u
XNC1 nc nc 0 0 sg13_hv_nmos w=40u l=8u ng=10
XNC2 pc nc 0 0 sg13_hv_nmos w=4u l=8u ng=1
VMC pc pcm 0
XPC11 pc1a pcm vdd vdd sg13_hv_pmos w=2u l=2u ng=1
XPC12 pc1b pcm pc1a vdd sg13_hv_pmos w=2u l=2u ng=1
XPC13 pcm pcm pc1b vdd sg13_hv_pmos w=2u l=2u ng=1
XPC21 pc2a pcm vdd vdd sg13_hv_pmos w=2u l=2u ng=1
XPC22 pc2b pcm pc2a vdd sg13_hv_pmos w=2u l=2u ng=1
XPC23 pcm pcm pc2b vdd sg13_hv_pmos w=2u l=2u ng=1
XPC31 pc3a pcm vdd vdd sg13_hv_pmos w=2u l=2u ng=1
XPC32 pc3b pcm pc3a vdd sg13_hv_pmos w=2u l=2u ng=1
XPC33 pcm pcm pc3b vdd sg13_hv_pmos w=2u l=2u ng=1
XPC2 oc pcm vdd vdd sg13_hv_pmos w=200u l=2u ng=100
VOC oc 0 1.9

.control
set num_threads=1
let samples = 40
let out_plan = vector(40)
let out_nmos = vector(40)
let out_both = vector(40)
let mid_plan = vector(40)
let mid_nmos = vector(40)
let mid_both = vector(40)

* SAMPLES
* One fixed seed a sample, 1 to 40.
let k = 0
while k < samples
  let seed = k + 1
  setseed $&seed
  mc_source
  op
  let const.out_plan[k] = i(voa)
  let const.out_nmos[k] = i(vob)
  let const.out_both[k] = i(voc)
  let const.mid_plan[k] = -i(vma)
  let const.mid_nmos[k] = -i(vmb)
  let const.mid_both[k] = -i(vmc)
  let k = k + 1
end
print v(na) v(nb) v(nc) v(pam) v(pcm)

* STATISTICS
setplot const
let scale = samples / (samples - 1)
let out_plan_mean = mean(out_plan)
let out_nmos_mean = mean(out_nmos)
let out_both_mean = mean(out_both)
let out_plan_sigma_pct = 100 * sqrt(mean((out_plan - out_plan_mean)^2) * scale) / out_plan_mean
let out_nmos_sigma_pct = 100 * sqrt(mean((out_nmos - out_nmos_mean)^2) * scale) / out_nmos_mean
let out_both_sigma_pct = 100 * sqrt(mean((out_both - out_both_mean)^2) * scale) / out_both_mean
let mid_plan_mean = mean(mid_plan)
let mid_nmos_mean = mean(mid_nmos)
let mid_both_mean = mean(mid_both)
let mid_plan_sigma_pct = 100 * sqrt(mean((mid_plan - mid_plan_mean)^2) * scale) / mid_plan_mean
let mid_nmos_sigma_pct = 100 * sqrt(mean((mid_nmos - mid_nmos_mean)^2) * scale) / mid_nmos_mean
let mid_both_sigma_pct = 100 * sqrt(mean((mid_both - mid_both_mean)^2) * scale) / mid_both_mean
print out_plan out_nmos out_both
print mid_plan mid_nmos mid_both
print out_plan_mean out_plan_sigma_pct mid_plan_mean mid_plan_sigma_pct
print out_nmos_mean out_nmos_sigma_pct mid_nmos_mean mid_nmos_sigma_pct
print out_both_mean out_both_sigma_pct mid_both_mean mid_both_sigma_pct
.endc
.end

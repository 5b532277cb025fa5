stage_bias start-up: PD released at 0.2 us, time until the output current stays within 2 % of its final value

* REFERENCE
* The bench sg13_hv_pmos mirror of the pd bench, so the IREF pin stays below the rail while the cell is off.
VREF sref 0 {vdd}
XREFD rg rg sref sref sg13_hv_pmos w=20u l=2u ng=1 m=2
IREFD rg 0 {2 * iref}
XREFO irefm rg sref sref sg13_hv_pmos w=20u l=2u ng=1 m=1
VIREF irefm iref 0
XREFR irefr rg sref sref sg13_hv_pmos w=20u l=2u ng=1 m=1

* SUPPLIES
VDD vdd 0 {vdd}
VC c 0 {vcc}
VPD pd 0 PWL(0 {vdd} 0.2u {vdd} 0.21u 0)
VFEED bias b 0

XDUT vdd 0 iref pd bias b c stage_bias

* VDD RAMP
* A second cell with PD low and IREF on sees its rail rise from 0 V in 0.1 us, the fast ramp of the schematic's
* review, where QR's collector must stay within its 1.6 V.
VDDR vddr 0 PWL(0 0 0.2u 0 0.3u {vdd})
VCR cr 0 {vcc}
XRAMP vddr 0 irefr 0 biasr biasr cr stage_bias

.control
set num_threads=1

* The step is held to 2 ns, and a run of more than 20000 points is stopped as a failure, so the transient is
* bounded by its step count and not by the clock.
tran 1n 3.2u 0 2n
let points = length(time)
if points > 20000
  echo "error: the transient took more than 20000 points"
  quit 1
end

* FIGURES
let iout = -i(vc)
meas tran iout_final find iout at=3.2u
meas tran iout_before find iout at=2.2u
let band = abs(iout / iout_final - 1) - 0.02
meas tran settle when band=0 cross=last
let t_settle_us = 1e6 * (settle - 0.2u)
let iout_final_ma = 1e3 * iout_final
let iout_drift_pct = 100 * (iout_final / iout_before - 1)
print t_settle_us iout_final_ma iout_drift_pct points

let iramp = -i(vcr)
meas tran ramp_final find iramp at=3.2u
meas tran ramp_peak max iramp from=0.2u to=3.2u
meas tran qc_max_ramp max v(xramp.qc) from=0.2u to=3.2u
let qc_max_ramp_v = qc_max_ramp
let ramp_peak_pct = 100 * (ramp_peak / ramp_final - 1)
print qc_max_ramp_v ramp_peak_pct
.endc
.end

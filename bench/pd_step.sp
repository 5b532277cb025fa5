stage_bias power-down steps: PD released at 1 us and asserted again at 3 us

* REFERENCE
* The bench sg13_hv_pmos mirror of the pd bench, so the IREF pin stays below the rail while the cell is off.
VREF sref 0 {vdd}
XREFD rg rg sref sref sg13_hv_pmos w=20u l=2u ng=1 m=1
IREFD rg 0 {iref}
XREFO irefm rg sref sref sg13_hv_pmos w=20u l=2u ng=1 m=1
VIREF irefm iref 0

* SUPPLIES
VDD vdd 0 {vdd}
VC c 0 {vcc}
VPD pd 0 PWL(0 {vdd} 1u {vdd} 1.01u 0 3u 0 3.01u {vdd})
VFEED bias b 0

XDUT vdd 0 iref pd bias b c stage_bias

.control
set num_threads=1
tran 0.2n 3.5u 0 0.5n
let iout = -i(vc)
meas tran iout_end find iout at=2.95u
meas tran iout_peak_on max iout from=1u to=3u
meas tran iout_peak_off max iout from=3u to=3.5u
meas tran qc_max max v(xdut.qc) from=1u to=3u
let iout_ma = 1e3 * iout_end
let iout_peak_on_ma = 1e3 * iout_peak_on
let iout_peak_off_ma = 1e3 * iout_peak_off
let qc_max_v = qc_max
print iout_ma iout_peak_on_ma iout_peak_off_ma qc_max_v
.endc
.end

stage_bias loop steps: 1 uA into BIAS at 0.1 us, then IREF up by 5 % at 0.4 us

* SUPPLIES
* As in the dc bench, with two steps added. The BIAS step reaches MB through RF without passing the PMOS
* mirror, whose pole near 2 MHz would hide the loop's own ringing, and the IREF step shows that filtered path.
VREF sref 0 {vdd}
IREF sref irefm PWL(0 {iref} 0.4u {iref} 0.401u {1.05 * iref})
VIREF irefm iref 0
VDD vdd 0 {vdd}
VC c 0 {vcc}
VPD pd 0 0
VFEED bias b 0
ISTEP 0 b PWL(0 0 0.1u 0 0.1002u 1u)

XDUT vdd 0 iref pd bias b c stage_bias

* Newton's first guess puts every npn13G2 thermal node at 0 K, and from there the self-heating can run away
* to NaN (QR at ff_wcs, -40 C once XCC was added, the degenerated array at 3 of 63 dc conditions). The
* operating point therefore starts with the thermal nodes near their running rise of 15 K and CR at 2.0 V.
.nodeset v(xdut.cr)=2.0
+ v(xdut.xqr.t)=15 v(xdut.xq0.t)=15 v(xdut.xq1.t)=15 v(xdut.xq2.t)=15 v(xdut.xq3.t)=15 v(xdut.xq4.t)=15 v(xdut.xq5.t)=15 v(xdut.xq6.t)=15 v(xdut.xq7.t)=15

.control
set num_threads=1
tran 0.05n 0.8u 0 0.05n
let iout = -i(vc)

* FIGURES
meas tran cr_before find v(xdut.cr) at=0.099u
meas tran cr_after find v(xdut.cr) at=0.35u
meas tran iout_before find iout at=0.399u
meas tran iout_after find iout at=0.8u
meas tran iout_peak max iout from=0.4u to=0.8u
let iref_step_overshoot_pct = 100 * (iout_peak - iout_after) / (iout_after - iout_before)
let cr_step_mv = 1e3 * (cr_after - cr_before)
print iref_step_overshoot_pct cr_step_mv

* WAVEFORM
* For the ringing read in tests/run.tcl: time, v(CR) and the output current after the BIAS step
linearize v(xdut.cr) iout
wrdata loop_step.dat v(xdut.cr) iout
.endc
.end

stage_bias headroom: drain-source voltage over vdsat for the PMOS output XPB and the cascode XMC

* SUPPLIES
* As in the dc bench. The figures read device internals, so the bench runs on the schematic only.
VDD vdd 0 {vdd}
VREF sref 0 {vdd}
IREF sref iref {iref}
VC c 0 {vcc}
VPD pd 0 0
VFEED bias b 0

XDUT vdd 0 iref pd bias b c stage_bias

.nodeset v(xdut.cr)=2.0
+ v(xdut.xqr.t)=15 v(xdut.xq0.t)=15 v(xdut.xq1.t)=15 v(xdut.xq2.t)=15 v(xdut.xq3.t)=15 v(xdut.xq4.t)=15 v(xdut.xq5.t)=15 v(xdut.xq6.t)=15 v(xdut.xq7.t)=15

.control
set num_threads=1
op

* PSP gives vds and vdss positive for the PMOS too
let vsd_pb_v = @n.xdut.xpb.nsg13_hv_pmos[vds]
let vdsat_pb_v = @n.xdut.xpb.nsg13_hv_pmos[vdss]
let headroom_pb_v = vsd_pb_v - vdsat_pb_v
let vds_mc_v = @n.xdut.xmc.nsg13_hv_nmos[vds]
let vdsat_mc_v = @n.xdut.xmc.nsg13_hv_nmos[vdss]
let headroom_mc_v = vds_mc_v - vdsat_mc_v
print headroom_pb_v headroom_mc_v

* CROSS-CHECK
* vsd_pb_v against the rail less v(CR), and the PMOS gate overdrive beside vdsat
let vdd_less_cr_v = v(vdd) - v(xdut.cr)
let vsg_pb_v = v(vdd) - v(xdut.pg)
let vth_pb_v = abs(@n.xdut.xpb.nsg13_hv_pmos[vth])
print vsd_pb_v vdd_less_cr_v vdsat_pb_v vsg_pb_v vth_pb_v vds_mc_v vdsat_mc_v
.endc
.end

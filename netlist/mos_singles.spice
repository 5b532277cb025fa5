* mos_singles: the stage bias cell's lone sg13_hv devices at the block's sizes, with their dummies, and its rhigh pull-down

.subckt mos_singles MC_D MC_G MC_S MH_D MH_G MH_S SW_D SW_G SW_S MD_D MD_G MD_S DC_D DC_G DG_D DG_G
+ IN_D IN_G DN_D DN_G DM_D DM_G LK_D LK_G PS_D PS_G PS2_D PS2_G IP_D IP_G UP_D UP_G US_D US_G MZ_D MZ_S
+ PA_G PB_G PA_D PB_D RPD_A RPD_B GND VDD

* NMOS
* A device of two or more fingers has a dummy at each end on its drain. A one-finger device has one, and the
* dummy at its far end, all on the source, is left out. XDG, XLK and XIP have dummies of the least length.
XMC MC_D MC_G MC_S GND sg13_hv_nmos w=10u l=0.45u ng=1 m=20
XMCD MC_D MC_S MC_S GND sg13_hv_nmos w=10u l=0.45u ng=1 m=2
XMH MH_D MH_G MH_S GND sg13_hv_nmos w=10u l=1u ng=1 m=2
XMHD MH_D MH_S MH_S GND sg13_hv_nmos w=10u l=1u ng=1 m=2
XSW SW_D SW_G SW_S GND sg13_hv_nmos w=5u l=0.45u ng=1 m=2
XSWD SW_D SW_S SW_S GND sg13_hv_nmos w=5u l=0.45u ng=1 m=2
XMD MD_D MD_G MD_S GND sg13_hv_nmos w=2.5u l=1u ng=1 m=2
XMDD MD_D MD_S MD_S GND sg13_hv_nmos w=2.5u l=1u ng=1 m=2
XDC DC_D DC_G GND GND sg13_hv_nmos w=5u l=0.45u ng=1 m=2
XDCD DC_D GND GND GND sg13_hv_nmos w=5u l=0.45u ng=1 m=2
XDG DG_D DG_G GND GND sg13_hv_nmos w=0.3u l=10u ng=1 m=1
XDGD DG_D GND GND GND sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
XIN IN_D IN_G GND GND sg13_hv_nmos w=0.5u l=0.45u ng=1 m=2
XIND IN_D GND GND GND sg13_hv_nmos w=0.5u l=0.45u ng=1 m=2
XDN DN_D DN_G GND GND sg13_hv_nmos w=0.5u l=0.45u ng=1 m=2
XDND DN_D GND GND GND sg13_hv_nmos w=0.5u l=0.45u ng=1 m=2
XDM DM_D DM_G GND GND sg13_hv_nmos w=0.5u l=0.45u ng=1 m=2
XDMD DM_D GND GND GND sg13_hv_nmos w=0.5u l=0.45u ng=1 m=2
XLK LK_D LK_G GND GND sg13_hv_nmos w=0.3u l=20u ng=1 m=1
XLKD LK_D GND GND GND sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1

* PMOS ON VDD
XPS PS_D PS_G VDD VDD sg13_hv_pmos w=8u l=2u ng=1 m=2
XPSD PS_D VDD VDD VDD sg13_hv_pmos w=8u l=2u ng=1 m=2
XPS2 PS2_D PS2_G VDD VDD sg13_hv_pmos w=8u l=2u ng=1 m=2
XPS2D PS2_D VDD VDD VDD sg13_hv_pmos w=8u l=2u ng=1 m=2
XIP IP_D IP_G VDD VDD sg13_hv_pmos w=0.5u l=10u ng=1 m=1
XIPD IP_D VDD VDD VDD sg13_hv_pmos w=0.5u l=0.45u ng=1 m=1
XUP UP_D UP_G VDD VDD sg13_hv_pmos w=0.5u l=0.45u ng=1 m=2
XUPD UP_D VDD VDD VDD sg13_hv_pmos w=0.5u l=0.45u ng=1 m=2
XUS US_D US_G VDD VDD sg13_hv_pmos w=0.5u l=0.45u ng=1 m=2
XUSD US_D VDD VDD VDD sg13_hv_pmos w=0.5u l=0.45u ng=1 m=2

* PMOS IN ITS OWN WELL
* Gate and drain on MZ_D, source and well on MZ_S, as XMZ in the block
XMZ MZ_D MZ_D MZ_S MZ_S sg13_hv_pmos w=2u l=6u ng=1 m=2
XMZD MZ_D MZ_S MZ_S MZ_S sg13_hv_pmos w=2u l=6u ng=1 m=2

* PAIR, rows "D A B B A D" and "D B A A B D"
XPA PA_D PA_G GND GND sg13_hv_nmos w=1u l=1u ng=1 m=4
XPB PB_D PB_G GND GND sg13_hv_nmos w=1u l=1u ng=1 m=4
XPAD PA_D GND GND GND sg13_hv_nmos w=1u l=1u ng=1 m=2
XPBD PB_D GND GND GND sg13_hv_nmos w=1u l=1u ng=1 m=2

* RHIGH PULL-DOWN
XRPD RPD_A RPD_B GND rhigh w=0.5u l=36u b=0 m=1
.ends

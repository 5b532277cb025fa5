* As loop_break_two_gates_labelled.spice, with the two fingers in the other order

.subckt stage_bias VDD GND IREF PD BIAS B C
X259 VDD__label14xt6 cr__label1xt70 mb__label2xt1 GND__label24xt126 sg13_hv_nmos ad=2p pd=10.4u as=2p ps=10.4u w=10u l=1u pre_layout=0
X196 mb__label2xt1 cr__label1xt71 VDD__label14xt5 GND__label24xt125 sg13_hv_nmos ad=2p pd=10.4u as=2p ps=10.4u w=10u l=1u pre_layout=0
X12 cr__label1xt3 VG QC GND sg13_hv_nmos w=10u l=0.45u
R5 cr__label1xt70 cr__label1xt3 0.8
R6 cr__label1xt71 cr__label1xt3 0.9
.ends

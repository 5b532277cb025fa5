* stage_bias with MH's gate on VG, so nothing matches

.subckt stage_bias VDD GND IREF PD BIAS B C
XMC CR VG QC GND sg13_hv_nmos w=10u l=0.45u ng=1 m=20
XMH VDD VG MB GND sg13_hv_nmos w=20u l=1u ng=1 m=1
XPH VDD CR MB VDD sg13_hv_pmos w=20u l=1u ng=1 m=1
.ends

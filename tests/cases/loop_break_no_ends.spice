* stage_bias cut off before its .ends

.subckt stage_bias VDD GND IREF PD BIAS B C
XMC CR VG QC GND sg13_hv_nmos w=10u l=0.45u ng=1 m=20
XMH VDD CR MB GND sg13_hv_nmos w=20u l=1u ng=1 m=1

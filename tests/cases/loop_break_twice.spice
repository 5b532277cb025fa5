* stage_bias defined twice

.subckt stage_bias VDD GND IREF PD BIAS B C
XMH VDD CR MB GND sg13_hv_nmos w=20u l=1u ng=1 m=1
.ends

.subckt stage_bias VDD GND IREF PD BIAS B C
XMH VDD CR MB GND sg13_hv_nmos w=20u l=1u ng=1 m=1
.ends

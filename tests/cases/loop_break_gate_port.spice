* CR is a port of stage_bias already

.subckt stage_bias VDD GND IREF PD BIAS B C CR
XMH VDD CR MB GND sg13_hv_nmos w=20u l=1u ng=1 m=1
.ends

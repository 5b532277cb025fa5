* stage_bias without its .ends, followed by another cell that has one

.subckt stage_bias VDD GND IREF PD BIAS B C
XMC CR VG QC GND sg13_hv_nmos w=10u l=0.45u ng=1 m=20
XMH VDD CR MB GND sg13_hv_nmos w=20u l=1u ng=1 m=1

.subckt decap A B
XC0 A B cap_cmim w=13u l=13u m=8
.ends

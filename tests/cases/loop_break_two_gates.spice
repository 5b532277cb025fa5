* MH fingers on two pieces of CR, which the break takes both to LOOPF

.subckt stage_bias VDD GND IREF PD BIAS B C
X0 VDD CR__1 MB__1 GND sg13_hv_nmos w=10u l=1u ng=1 m=1
X1 VDD CR__2 MB__1 GND sg13_hv_nmos w=10u l=1u ng=1 m=1
.ends

* stage_bias as extracted, MH in two fingers on pieces of CR and MB

.subckt trim_cell VDD GND CR__2 MB__1
X0 VDD CR__2 MB__1 GND sg13_hv_nmos w=10u l=1u ng=1 m=1
.ends

.SUBCKT Stage_Bias VDD GND IREF PD BIAS B C
X0 VDD CR__2 MB__1 GND
+ sg13_hv_nmos w=10u l=1u ng=1 m=1
X7 MB cr__2 VDD GND SG13_HV_NMOS w=10u l=1u ng=1 m=1
X3 CR__2 VG QC GND sg13_hv_nmos w=10u l=0.45u ng=1 m=20
X4 VDD CR__2 Z GND sg13_hv_nmos w=0.3u l=20u ng=1 m=1
X5 GND CR__2 MB__1 VDD sg13_hv_pmos w=2u l=2u ng=1 m=1
X9 MB__1 R1 GND rppd w=2u l=2.045u b=0 m=1
C0 MB__1 GND 1.2f
.ENDS

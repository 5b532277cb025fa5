* ref_mirror: 100 uA into IREF, 1.0 mA out of OUT through a 1:10 sg13_hv_nmos and a 1:100 sg13_hv_pmos mirror

.subckt ref_mirror IREF OUT VDD GND

* NMOS MIRROR
* Unit 2/8 um in four rows, "D A A A A A A D", "D A A A D B A D", "D A B D A A A D" and "D A A A A A A D"
XNA IREF IREF GND GND sg13_hv_nmos w=2u l=8u ng=1 m=20
XNB PG IREF GND GND sg13_hv_nmos w=2u l=8u ng=1 m=2
XNDA IREF GND GND GND sg13_hv_nmos w=2u l=8u ng=1 m=8
XNDB PG GND GND GND sg13_hv_nmos w=2u l=8u ng=1 m=2

* PMOS MIRROR
* Unit 2/2 um, 26 + 24 + 24 + 26 output units in four rows, the diode unit in the second row
XPA PG PG VDD VDD sg13_hv_pmos w=2u l=2u ng=1 m=1
XPB OUT PG VDD VDD sg13_hv_pmos w=2u l=2u ng=1 m=100
XPDB OUT VDD VDD VDD sg13_hv_pmos w=2u l=2u ng=1 m=10
XPDA PG VDD VDD VDD sg13_hv_pmos w=2u l=2u ng=1 m=1
.ends

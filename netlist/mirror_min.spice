* mirror_min: 1:1 sg13_hv_nmos and sg13_hv_pmos mirrors at the least unit of mos_mirror

.subckt mirror_min NG NOUT GND PG POUT VDD

* NMOS, rows "D A A D" and "D B B D"
XNA NG NG GND GND sg13_hv_nmos w=0.3u l=0.45u ng=1 m=2
XNB NOUT NG GND GND sg13_hv_nmos w=0.3u l=0.45u ng=1 m=2
XNDA NG GND GND GND sg13_hv_nmos w=0.3u l=0.45u ng=1 m=2
XNDB NOUT GND GND GND sg13_hv_nmos w=0.3u l=0.45u ng=1 m=2

* PMOS, rows "D A A D" and "D B B D"
XPA PG PG VDD VDD sg13_hv_pmos w=0.3u l=0.4u ng=1 m=2
XPB POUT PG VDD VDD sg13_hv_pmos w=0.3u l=0.4u ng=1 m=2
XPDA PG VDD VDD VDD sg13_hv_pmos w=0.3u l=0.4u ng=1 m=2
XPDB POUT VDD VDD VDD sg13_hv_pmos w=0.3u l=0.4u ng=1 m=2
.ends

* no stage_bias in this netlist

.subckt stage_bias_parts VDD GND CR MB
XMH VDD CR MB GND sg13_hv_nmos w=20u l=1u ng=1 m=1
.ends

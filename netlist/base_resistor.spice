* base_resistor: the reference base resistor RR, eight segments identical to RF in series (2.4 kohm), in a ptap ring

.subckt base_resistor MB BR GND
XR0 MB n1 GND rppd w=2u l=2.045u b=0 m=1
XR1 n1 n2 GND rppd w=2u l=2.045u b=0 m=1
XR2 n2 n3 GND rppd w=2u l=2.045u b=0 m=1
XR3 n3 n4 GND rppd w=2u l=2.045u b=0 m=1
XR4 n4 n5 GND rppd w=2u l=2.045u b=0 m=1
XR5 n5 n6 GND rppd w=2u l=2.045u b=0 m=1
XR6 n6 n7 GND rppd w=2u l=2.045u b=0 m=1
XR7 n7 BR GND rppd w=2u l=2.045u b=0 m=1
.ends

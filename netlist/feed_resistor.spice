* feed_resistor: the base feed RF, one 300 ohm rppd segment (w 2 um, l 2.045 um from rppd_resistor) in a ptap ring

.subckt feed_resistor MB BIAS GND
XRF MB BIAS GND rppd w=2u l=2.045u b=0 m=1
.ends

* passive_min: rppd_resistor and cmim_array at their least sizes in one ptap ring

.subckt passive_min RA RB CT GND
* two rppd segments of 0.5 x 0.5 um in parallel
XR RA RB GND rppd w=0.5u l=0.5u b=0 m=2
* two cap_cmim units of 1.14 x 1.145 um, top plate first
XC CT GND cap_cmim w=1.14u l=1.145u m=2
.ends

* decap: decoupling of the mirror bus MB, 2 x 4 cap_cmim units of 13 x 13 um (top plate first), in a ptap ring

.subckt decap MB GND
XC0 MB GND cap_cmim w=13u l=13u m=8
.ends

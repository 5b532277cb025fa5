* npn_mirror2: one npn13G2 reference unit at the end of the row and two output units in a ptap ring

.subckt npn_mirror2 C B CR BR GND
XQR CR BR GND GND npn13G2 Nx=1 le=0.9u we=0.07u
XQ0 C B GND GND npn13G2 Nx=1 le=0.9u we=0.07u
XQ1 C B GND GND npn13G2 Nx=1 le=0.9u we=0.07u
.ends

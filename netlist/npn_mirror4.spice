* npn_mirror4: one npn13G2 reference unit and four output units in a ptap ring

.subckt npn_mirror4 C B CR BR GND
XQR CR BR GND GND npn13G2 Nx=1 le=0.9u we=0.07u
XQ0 C B GND GND npn13G2 Nx=1 le=0.9u we=0.07u
XQ1 C B GND GND npn13G2 Nx=1 le=0.9u we=0.07u
XQ2 C B GND GND npn13G2 Nx=1 le=0.9u we=0.07u
XQ3 C B GND GND npn13G2 Nx=1 le=0.9u we=0.07u
.ends

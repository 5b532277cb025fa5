* npn_mirror: one npn13G2 reference unit and eight output units in a ptap ring

.subckt npn_mirror C B CR BR GND
XQR CR BR GND GND npn13G2 Nx=1 le=0.9u we=0.07u
XQ0 C B GND GND npn13G2 Nx=1 le=0.9u we=0.07u
XQ1 C B GND GND npn13G2 Nx=1 le=0.9u we=0.07u
XQ2 C B GND GND npn13G2 Nx=1 le=0.9u we=0.07u
XQ3 C B GND GND npn13G2 Nx=1 le=0.9u we=0.07u
XQ4 C B GND GND npn13G2 Nx=1 le=0.9u we=0.07u
XQ5 C B GND GND npn13G2 Nx=1 le=0.9u we=0.07u
XQ6 C B GND GND npn13G2 Nx=1 le=0.9u we=0.07u
XQ7 C B GND GND npn13G2 Nx=1 le=0.9u we=0.07u
.ends

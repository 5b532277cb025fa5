* npn_mirror_degen: QR and eight output units over 200 ohm of rppd each, every output resistor bypassed by two cap_cmim halves

.subckt npn_mirror_degen C B CR BR GND ER EM E0 E1 E2 E3 E4 E5 E6 E7
XQR CR BR ER GND npn13G2 Nx=1 le=0.9u we=0.07u
XRQ0 ER EM GND rppd w=2u l=1.275u b=0 m=1
XRQ1 ER EM GND rppd w=2u l=1.275u b=0 m=1
XRQ2 EM GND GND rppd w=2u l=1.275u b=0 m=1
XRQ3 EM GND GND rppd w=2u l=1.275u b=0 m=1
XQ0 C B E0 GND npn13G2 Nx=1 le=0.9u we=0.07u
XRE0 E0 GND GND rppd w=2u l=1.275u b=0 m=1
XQ1 C B E1 GND npn13G2 Nx=1 le=0.9u we=0.07u
XRE1 E1 GND GND rppd w=2u l=1.275u b=0 m=1
XQ2 C B E2 GND npn13G2 Nx=1 le=0.9u we=0.07u
XRE2 E2 GND GND rppd w=2u l=1.275u b=0 m=1
XQ3 C B E3 GND npn13G2 Nx=1 le=0.9u we=0.07u
XRE3 E3 GND GND rppd w=2u l=1.275u b=0 m=1
XQ4 C B E4 GND npn13G2 Nx=1 le=0.9u we=0.07u
XRE4 E4 GND GND rppd w=2u l=1.275u b=0 m=1
XQ5 C B E5 GND npn13G2 Nx=1 le=0.9u we=0.07u
XRE5 E5 GND GND rppd w=2u l=1.275u b=0 m=1
XQ6 C B E6 GND npn13G2 Nx=1 le=0.9u we=0.07u
XRE6 E6 GND GND rppd w=2u l=1.275u b=0 m=1
XQ7 C B E7 GND npn13G2 Nx=1 le=0.9u we=0.07u
XRE7 E7 GND GND rppd w=2u l=1.275u b=0 m=1
XCE0A E0 GND cap_cmim w=7u l=14u m=1
XCE0B E0 GND cap_cmim w=7u l=14u m=1
XCE1A E1 GND cap_cmim w=7u l=14u m=1
XCE1B E1 GND cap_cmim w=7u l=14u m=1
XCE2A E2 GND cap_cmim w=7u l=14u m=1
XCE2B E2 GND cap_cmim w=7u l=14u m=1
XCE3A E3 GND cap_cmim w=7u l=14u m=1
XCE3B E3 GND cap_cmim w=7u l=14u m=1
XCE4A E4 GND cap_cmim w=7u l=14u m=1
XCE4B E4 GND cap_cmim w=7u l=14u m=1
XCE5A E5 GND cap_cmim w=7u l=14u m=1
XCE5B E5 GND cap_cmim w=7u l=14u m=1
XCE6A E6 GND cap_cmim w=7u l=14u m=1
XCE6B E6 GND cap_cmim w=7u l=14u m=1
XCE7A E7 GND cap_cmim w=7u l=14u m=1
XCE7B E7 GND cap_cmim w=7u l=14u m=1
.ends

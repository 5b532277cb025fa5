* rings: the test cell of guard_ring. One npn13G2 unit in a ptap ring (GND) inside an ntap guard ring (GUARD),
* and one sg13_hv_pmos in an ntap well tie (VDD). GUARD reaches no device: its NWell ring sits in the substrate.

.subckt rings C B E GND GUARD S D G VDD
XQ C B E GND npn13G2 Nx=1 le=0.9u we=0.07u
XP D G S VDD sg13_hv_pmos w=2u l=1u ng=1 m=1
.ends

* stage_bias with one bypass half (XCE3B) on a net of its own, a test case for study/mismatch/strip_copy.tcl

.subckt stage_bias VDD GND IREF PD BIAS B C

* The MOS devices are written as drawn (cells/stage_bias.tcl): a lone device of two or more fingers is m of one
* finger with a dummy at each end on its drain, a one-finger device has one dummy (the far one, all on its source,
* is left out, as LVS drops it), and the long-channel switches and the leaker have dummies of the least length.

* POWER-DOWN INVERTER
* XIP is long, because PD may sit 0.6 V below a 3.6 V rail and XIP then leaks.
XIP PDB PD VDD VDD sg13_hv_pmos w=0.5u l=10u ng=1 m=1
XIPD PDB VDD VDD VDD sg13_hv_pmos w=0.5u l=0.45u ng=1 m=1
XIN PDB PD GND GND sg13_hv_nmos w=0.5u l=0.45u ng=1 m=2
XIND PDB GND GND GND sg13_hv_nmos w=0.5u l=0.45u ng=1 m=2

* IREF SWITCH
XSW IREF PDB NG GND sg13_hv_nmos w=5u l=0.45u ng=1 m=2
XSWD IREF NG NG GND sg13_hv_nmos w=5u l=0.45u ng=1 m=2

* NMOS MIRROR
* ref_mirror's array, unit 2/8 um in four rows, and one more unit XNS for the cascode bias branch, drawn apart
XNA NG NG GND GND sg13_hv_nmos w=2u l=8u ng=1 m=20
XNB PG NG GND GND sg13_hv_nmos w=2u l=8u ng=1 m=2
XNDA NG GND GND GND sg13_hv_nmos w=2u l=8u ng=1 m=8
XNDB PG GND GND GND sg13_hv_nmos w=2u l=8u ng=1 m=2
XNS VS NG GND GND sg13_hv_nmos w=2u l=8u ng=1 m=1
XNSD VS GND GND GND sg13_hv_nmos w=2u l=8u ng=1 m=1

* PMOS MIRROR
* ref_mirror's array, unit 2/2 um in four rows of 28
XPA PG PG VDD VDD sg13_hv_pmos w=2u l=2u ng=1 m=1
XPB CR PG VDD VDD sg13_hv_pmos w=2u l=2u ng=1 m=100
XPDB CR VDD VDD VDD sg13_hv_pmos w=2u l=2u ng=1 m=10
XPDA PG VDD VDD VDD sg13_hv_pmos w=2u l=2u ng=1 m=1

* CASCODE BIAS
* VG sits one XMD gate-source voltage above Z. XMD runs near XMC's current density and source voltage,
* so QR's collector follows Z, the source-gate voltage of the PMOS diode XMZ, which hardly moves with
* temperature at 5 uA.
XPS VS VS VDD VDD sg13_hv_pmos w=8u l=2u ng=1 m=2
XPSD VS VDD VDD VDD sg13_hv_pmos w=8u l=2u ng=1 m=2
XPS2 VG VS VDD VDD sg13_hv_pmos w=8u l=2u ng=1 m=2
XPS2D VG VDD VDD VDD sg13_hv_pmos w=8u l=2u ng=1 m=2
XMD VG VG Z GND sg13_hv_nmos w=2.5u l=1u ng=1 m=2
XMDD VG Z Z GND sg13_hv_nmos w=2.5u l=1u ng=1 m=2
XMZ GND GND Z Z sg13_hv_pmos w=2u l=6u ng=1 m=2
XMZD GND Z Z Z sg13_hv_pmos w=2u l=6u ng=1 m=2

* REFERENCE LOOP
* XMC holds QR's collector near 1.4 V whatever CR does, also with C at 0 V.
XMC CR VG QC GND sg13_hv_nmos w=10u l=0.45u ng=1 m=20
XMCD CR QC QC GND sg13_hv_nmos w=10u l=0.45u ng=1 m=2
XQR QC BR ER GND npn13G2 Nx=1 le=0.9u we=0.07u
XMH VDD CR MB GND sg13_hv_nmos w=10u l=1u ng=1 m=2
XMHD VDD MB MB GND sg13_hv_nmos w=10u l=1u ng=1 m=2

* QR DEGENERATION
* Four segments of the array's 200 ohm emitter resistor, two in series and two in parallel, so QR's drop
* matches a unit's at 1 mA and the kit's per-instance rppd mismatch is averaged over four.
XRQ0 ER EM GND rppd w=2u l=1.275u b=0 m=1
XRQ1 ER EM GND rppd w=2u l=1.275u b=0 m=1
XRQ2 EM GND GND rppd w=2u l=1.275u b=0 m=1
XRQ3 EM GND GND rppd w=2u l=1.275u b=0 m=1

* RR, RF AND MB DECOUPLING
XRR0 MB R1 GND rppd w=2u l=2.045u b=0 m=1
XRR1 R1 R2 GND rppd w=2u l=2.045u b=0 m=1
XRR2 R2 R3 GND rppd w=2u l=2.045u b=0 m=1
XRR3 R3 R4 GND rppd w=2u l=2.045u b=0 m=1
XRR4 R4 R5 GND rppd w=2u l=2.045u b=0 m=1
XRR5 R5 R6 GND rppd w=2u l=2.045u b=0 m=1
XRR6 R6 R7 GND rppd w=2u l=2.045u b=0 m=1
XRR7 R7 BR GND rppd w=2u l=2.045u b=0 m=1
XRF MB BIAS GND rppd w=2u l=2.045u b=0 m=1
XCD MB GND cap_cmim w=13u l=13u m=8

* LOOP COMPENSATION
* XCC makes QR an integrator from MB (through RR) to CR, so the loop crosses over near 26 MHz, below MB's pole
* at MH's transconductance against XCD. Nothing may go in series with XCD, which keeps MB low at 80 GHz.
XCC CR BR cap_cmim w=20u l=20u m=1

* PULL-DOWNS
* XRPD holds MB low without IREF or VDD, and XLK drains the PMOS leakage from CR without IREF, so MH stays
* off. XLK takes 3 to 9 uA from QR's 1.0 mA. XRPD is four rhigh segments of 9 um in series.
* With PD high, XDC sinks more than XPB sources, so CR and MH fall at once, and the weak XDG lets the cascode go
* last. Released the other way round, QR was cut off while XPB still ran and MH drove the array to 79 mA.
XRPD0 MB RP1 GND rhigh w=0.5u l=9u b=0 m=1
XRPD1 RP1 RP2 GND rhigh w=0.5u l=9u b=0 m=1
XRPD2 RP2 RP3 GND rhigh w=0.5u l=9u b=0 m=1
XRPD3 RP3 GND GND rhigh w=0.5u l=9u b=0 m=1
XLK CR VDD GND GND sg13_hv_nmos w=0.3u l=20u ng=1 m=1
XLKD CR GND GND GND sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
XDN NG PD GND GND sg13_hv_nmos w=0.5u l=0.45u ng=1 m=2
XDND NG GND GND GND sg13_hv_nmos w=0.5u l=0.45u ng=1 m=2
XUP PG PDB VDD VDD sg13_hv_pmos w=0.5u l=0.45u ng=1 m=2
XUPD PG VDD VDD VDD sg13_hv_pmos w=0.5u l=0.45u ng=1 m=2
XUS VS PDB VDD VDD sg13_hv_pmos w=0.5u l=0.45u ng=1 m=2
XUSD VS VDD VDD VDD sg13_hv_pmos w=0.5u l=0.45u ng=1 m=2
XDG VG PD GND GND sg13_hv_nmos w=0.3u l=10u ng=1 m=1
XDGD VG GND GND GND sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
XDC CR PD GND GND sg13_hv_nmos w=5u l=0.45u ng=1 m=2
XDCD CR GND GND GND sg13_hv_nmos w=5u l=0.45u ng=1 m=2
XDM MB PD GND GND sg13_hv_nmos w=0.5u l=0.45u ng=1 m=2
XDMD MB GND GND GND sg13_hv_nmos w=0.5u l=0.45u ng=1 m=2

* ANTENNA DIODE
* PD drives only gates, so the kit's n+ diode on PD keeps the cell's antenna result when the parent routes PD far.
* It is 4.0 um square, because at the least 0.78 um, and up to 2.5 um inside the cell, the kit's model stops
* ngspice's transient where PD falls to 0 V.
XDA GND PD dantenna w=4u l=4u

* OUTPUT ARRAY
* 200 ohm of rppd under every unit scales the ratio's spread from the kit's 10 % npn13G2 area mismatch by
* r / (r + 200 ohm), with r near 51 ohm.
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

* EMITTER BYPASS
* Two 7 x 14 um halves across each emitter resistor, 0.30 pF, give back the gain at 80 GHz. They lie above and
* below their unit and are fed at the middle (doc/mismatch_study.rst, attempt D). The caps come last, so the
* mismatch draws of every other device stay those of the netlist without them.
XCE0A E0 GND cap_cmim w=7u l=14u m=1
XCE0B E0 GND cap_cmim w=7u l=14u m=1
XCE1A E1 GND cap_cmim w=7u l=14u m=1
XCE1B E1 GND cap_cmim w=7u l=14u m=1
XCE2A E2 GND cap_cmim w=7u l=14u m=1
XCE2B E2 GND cap_cmim w=7u l=14u m=1
XCE3A E3 GND cap_cmim w=7u l=14u m=1
XCE3B E3 GNDX cap_cmim w=7u l=14u m=1
XCE4A E4 GND cap_cmim w=7u l=14u m=1
XCE4B E4 GND cap_cmim w=7u l=14u m=1
XCE5A E5 GND cap_cmim w=7u l=14u m=1
XCE5B E5 GND cap_cmim w=7u l=14u m=1
XCE6A E6 GND cap_cmim w=7u l=14u m=1
XCE6B E6 GND cap_cmim w=7u l=14u m=1
XCE7A E7 GND cap_cmim w=7u l=14u m=1
XCE7B E7 GND cap_cmim w=7u l=14u m=1
.ends

stage_bias reference loop gain: double injection at MH's gate

* bench/loop.tcl writes this deck into the run's folder with @HEADER@ and @NETLIST@ replaced by the files
* that signoff gives, the netlist first broken at MH's gate (see bench/loop_gain.tcl).
.include @HEADER@
.include @NETLIST@

* SUPPLIES
* As in the dc bench: IREF from its own bench supply, C at vcc, PD low, BIAS joined to B.
VDD vdd 0 {vdd}
VREF sref 0 {vdd}
IREF sref iref {iref}
VC c 0 {vcc}
VPD pd 0 0
VFEED bias b 0

XDUT vdd 0 iref pd bias b c cr loopf stage_bias

* INJECTION
* VLP joins the broken gate again at DC. The first run drives it, the second drives ILP into CR.
VLP loopf cr DC 0 AC 1
ILP 0 cr DC 0 AC 0

* Newton's first guess puts every npn13G2 thermal node at 0 K, and from there the self-heating can run away
* to NaN (QR at ff_wcs, -40 C once XCC was added, the degenerated array at 3 of 63 dc conditions). The
* operating point therefore starts with the thermal nodes near their running rise of 15 K and CR at 2.0 V.
.nodeset v(cr)=2.0
+ v(xdut.xqr.t)=15 v(xdut.xq0.t)=15 v(xdut.xq1.t)=15 v(xdut.xq2.t)=15 v(xdut.xq3.t)=15 v(xdut.xq4.t)=15 v(xdut.xq5.t)=15 v(xdut.xq6.t)=15 v(xdut.xq7.t)=15

.control
set num_threads=1
set wr_singlescale=false
ac dec 40 1k 100g
alter vlp acmag=0
alter ilp acmag=1
ac dec 40 1k 100g
setplot ac1
wrdata voltage.dat v(cr) v(loopf)
setplot ac2
wrdata current.dat i(vlp)
.endc
.end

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

* CR lies between 1.6 and 2.0 V at every corner. Starting the operating point there avoids a Newton failure
* (NaN in QR's thermal node) that the supply bench met at ff_wcs, -40 C once XCC was added.
.nodeset v(cr)=1.8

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

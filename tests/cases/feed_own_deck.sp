* Stand-in for a run of the feed bench in tests/open_own_tests.tcl: two instances of a cell whose subcircuit
* instance XQ0 holds a node t, as the kit's npn13G2 does, nodesets on them under the names that signoff writes, and
* a printed zfeed_ohm and rin_b_min_ohm.
.subckt unit a
R1 a t 1k
R2 t 0 1k
.ends
.subckt cell a
XQ0 a unit
.ends
V1 n 0 1
XA n cell
XJ n cell
.nodeset v(n)=1 v(xa.@NODE@_t)=0.3 v(xj.@NODE@_t)=0.3
.control
set num_threads=1
op
let zfeed_ohm = @VALUE@
let rin_b_min_ohm = @RIN@
print zfeed_ohm rin_b_min_ohm
.endc
.end

* Stand-in for a run of the open bench in tests/open_own_tests.tcl: a cell whose subcircuit instance XQ0 holds a
* node t, as the kit's npn13G2 does, a nodeset on it under the name that signoff writes, and a printed iout_ua.
.subckt unit a
R1 a t 1k
R2 t 0 1k
.ends
.subckt cell a
XQ0 a unit
.ends
V1 n 0 1
XDUT n cell
.nodeset v(n)=1 v(xdut.@NODE@_t)=0.3
.control
set num_threads=1
op
let iout_ua = @VALUE@
print iout_ua
.endc
.end

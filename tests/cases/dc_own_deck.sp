* Stand-in for a run of the dc bench in tests/open_own_tests.tcl: a cell whose subcircuit instances XQ0 and XQ1 hold a node
* t, as the kit's npn13G2 does, nodesets under the names that signoff writes on XQ0 and on @OTHER@, and a printed
* iout_ma.
.subckt unit a
R1 a t 1k
R2 t 0 1k
.ends
.subckt cell a
XQ0 a unit
XQ1 a unit
.ends
V1 n 0 1
XDUT n cell
.nodeset v(n)=1 v(xdut.xq0_t)=0.3 v(xdut.@OTHER@_t)=0.3
.control
set num_threads=1
op
let iout_ma = @VALUE@
print iout_ma
.endc
.end

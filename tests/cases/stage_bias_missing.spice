* netlist without the stage_bias subcircuit

.subckt other_cell A B
XR A B B rppd w=2u l=2.045u b=0 m=1
.ends

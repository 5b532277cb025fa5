* Made-up piece of an extracted netlist for the tests of study/extracted/parasitic_copy.awk
.subckt cell A B GND
Rw0 em em__label13xn0 0.2205
Rw1 em__label13xn0 em__label13xt2 2.5005
Rw2 A a__label1xt0 1.5
Cw0 em GND 1.2e-16
Cw1 a__label1xt0 B 3.4e-16
X1 em A GND rppd l=1.275u w=2u b=0 postsim=1
.ends

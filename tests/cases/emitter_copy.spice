* emitter_bus, extracted by Magic
.subckt emitter_bus GND B C CR BR
XQ0 C B e0 GND npn13g2 nx=1
XQR CR BR er GND npn13g2 nx=1
X1 e0__label1xt0 GND__label2xt1 GND__label2xt2 rppd l=1.275u w=2u b=0 postsim=1
X2 er__label3xt0 em__label4xt0 GND__label2xt3 rppd l=1.275u w=2u b=0 postsim=1
X3 er__label3xt1 em__label4xt1 GND__label2xt3 rppd l=1.275u w=2u b=0 postsim=1
X4 GND__label2xt4 em__label4xt2 GND__label2xt5 rppd l=1.275u w=2u b=0 postsim=1
X5 GND__label2xt6 em__label4xt3 GND__label2xt5 rppd l=1.275u w=2u b=0 postsim=1
X6 e0__label1xt1 GND__label2xt7 cap_cmim l=14u w=7u
Rw0 e0 e0__label1xt0 6.8
Rw1 e0 e0__label1xt1 0.03
Rw2 er er__label3xt0 4.0
Rw3 er er__label3xt1 4.1
Rw4 em em__label4xt0 2.5
Rw5 em em__label4xt1 2.5
Rw6 em em__label4xt2 2.8
Rw7 em em__label4xt3 2.8
Rw8 GND GND__label2xt1 7.0
Rw9 GND GND__label2xt4 6.0
Rw10 GND GND__label2xt6 6.0
Rw11 GND__label2xt1 GND__label2xt4 120
Rw12 GND GND__label2xt7 0.2
Cw0 B e0__label1xt1 1e-16
Cw1 GND em 2e-15
.ends

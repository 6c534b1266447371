* ph_ecl_latch_static, a cut-down extracted netlist
.subckt ph_ecl_latch_static D D_N CLK CLK_N Q Q_N VBR VCC VEE
X0 VCC__label8xt1 Q__label0xt0 VEE__label7xt3 rppd l=0.89u w=3u b=0 postsim=1
X1 emit__emitter4xt0 VEE__label7xt1 VEE__label7xt0 rppd l=1.27u w=2u b=0 postsim=1
X2 VCC__label8xt0 Q_N__label1xt0 VEE__label7xt2 rppd l=0.89u w=3u b=0 postsim=1
XQR2 Q D_N read VEE npn13g2 nx=1
XQT tail VBR emit VEE npn13g2 nx=2
XQC1 read CLK tail VEE npn13g2
+ nx=2
Rw0 emit emit__emitter4xt0 5.2
Cw0 CLK D_N 3.772e-17
.ends

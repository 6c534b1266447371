* ph_ecl_latch_hlo, extracted, with the load on Q left out
.subckt ph_ecl_latch_hlo D D_N CLK CLK_N Q Q_N VBR IL VCC VEE
X2 VCC__label9xt4 Q_N__label0xt0 VEE__label8xt1 rppd l=0.92u w=3u b=0 postsim=1
XQL2 Q Q_N hold VEE npn13g2 nx=1
XQL1 Q_N Q hold VEE npn13g2 nx=1
Rw5 Q_N Q_N__label0xt0 2.27975
.ends

* output net in three pieces, after a Magic extraction
.subckt piece_test A Q VCC VEE
X0 VCC__t0 Q__t1 VEE rppd l=0.89u w=3u b=0 postsim=1
XQ1 Q A VEE VEE npn13g2 nx=1
Rw0 Q Q__t1 2
Rw1 Q__t1 Q__t2 4
Rw2 Q Q__t2 6
Rw3 VCC VCC__t0 0.5
Rw4 VCC__t0 VCC__t9 7
Cw0 Q VEE 1f
Cw1 Q__t1 VEE 2e-15
Cw2 A Q__t2 0.25f
Cw3 Q__t1 Q__t2 0.5f
Cw4 VCC VEE 9f
Cw5 A VEE 3f
.ends piece_test

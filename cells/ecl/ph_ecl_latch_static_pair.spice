* ph_ecl_latch_static_pair
.subckt ph_ecl_latch_static_pair D0 D_N0 CLK0 CLK_N0 Q0 Q_N0 VBR0 D1 D_N1 CLK1 CLK_N1 Q1 Q_N1 VBR1 VCC VEE
X0 D0 D_N0 CLK0 CLK_N0 Q0 Q_N0 VBR0 VCC VEE ph_ecl_latch_static
X1 D1 D_N1 CLK1 CLK_N1 Q1 Q_N1 VBR1 VCC VEE ph_ecl_latch_static
.ends

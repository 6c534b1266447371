// ph_ecl_latch_static
module ph_ecl_latch_static (D, D_N, CLK, CLK_N, Q, Q_N, VBR, VCC, VEE);
  input D, D_N, CLK, CLK_N;
  output reg Q;
  output Q_N;
  inout VBR, VCC, VEE;

  // transparent while CLK is high
  always @*
    if (CLK)
      Q = D;

  assign Q_N = ~Q;
endmodule

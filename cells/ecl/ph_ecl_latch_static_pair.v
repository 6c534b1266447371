// ph_ecl_latch_static_pair
module ph_ecl_latch_static_pair (D0, D_N0, CLK0, CLK_N0, Q0, Q_N0, VBR0, D1, D_N1, CLK1, CLK_N1, Q1, Q_N1, VBR1, VCC, VEE);
  input D0, D_N0, CLK0, CLK_N0, D1, D_N1, CLK1, CLK_N1;
  output reg Q0, Q1;
  output Q_N0, Q_N1;
  inout VBR0, VBR1, VCC, VEE;

  // two transparent-high latches side by side
  always @*
    if (CLK0)
      Q0 = D0;

  always @*
    if (CLK1)
      Q1 = D1;

  assign Q_N0 = ~Q0;
  assign Q_N1 = ~Q1;
endmodule

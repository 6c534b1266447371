// ph_ecl_clock_buffer
module ph_ecl_clock_buffer (A, VREF, CLK, CLK_N, VBR, VCAS, VCC, VEE);
  input A;
  output CLK, CLK_N;
  inout VREF, VBR, VCAS, VCC, VEE;

  // CLK is high while A is above VREF
  assign CLK = A;
  assign CLK_N = ~A;
endmodule

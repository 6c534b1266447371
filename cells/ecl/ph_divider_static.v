// ph_divider_static
module ph_divider_static (A, VREF, Y, Y_N, VBR, VCAS, VCC, VEE);
  input A;
  output reg Y;
  output Y_N;
  inout VREF, VBR, VCAS, VCC, VEE;

  initial Y = 1'b0;

  // the slave takes the master's state as A falls
  always @(negedge A)
    Y <= ~Y;

  assign Y_N = ~Y;
endmodule

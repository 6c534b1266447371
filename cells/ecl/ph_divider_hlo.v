// ph_divider_hlo
module ph_divider_hlo (A, VREF, Y, Y_N, SEL, VBR, VCAS, VCC, VEE);
  input A;
  output reg Y;
  output Y_N;
  input [3:0] SEL;
  inout VREF, VBR, VCAS, VCC, VEE;

  initial Y = 1'b0;

  // the slave takes the master's state as A falls, at every SEL code that holds a state
  always @(negedge A)
    Y <= ~Y;

  assign Y_N = ~Y;
endmodule

// ph_ecl_output_buffer
module ph_ecl_output_buffer (A, A_N, Y, Y_N, VCC, VEE);
  input A, A_N;
  output Y, Y_N;
  inout VCC, VEE;

  assign Y = A;
  assign Y_N = A_N;
endmodule

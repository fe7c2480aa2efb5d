// written by char/verilog.py from yq_hv_tt_3p3V_25C.lib; do not edit
`timescale 1ns/1ps
`celldefine
module yq_hv_nand2_1 (A, B, Y);
  input A;
  input B;
  output Y;
  assign Y = ~(A & B);
  specify
    (A => Y) = (0.294, 0.208);
    (B => Y) = (0.310, 0.185);
  endspecify
endmodule
`endcelldefine

// written by char/verilog.py from yq_hv_tt_3p3V_25C.lib; do not edit
`timescale 1ns/1ps
`celldefine
module yq_hv_nand4_1 (A, B, C, D, Y);
  input A;
  input B;
  input C;
  input D;
  output Y;
  assign Y = ~(A & B & C & D);
  specify
    (A => Y) = (0.392, 0.168);
    (B => Y) = (0.368, 0.174);
    (C => Y) = (0.339, 0.179);
    (D => Y) = (0.307, 0.180);
  endspecify
endmodule
`endcelldefine

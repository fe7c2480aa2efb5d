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
    (A => Y) = (0.395, 0.169);
    (B => Y) = (0.370, 0.176);
    (C => Y) = (0.341, 0.180);
    (D => Y) = (0.311, 0.183);
  endspecify
endmodule
`endcelldefine

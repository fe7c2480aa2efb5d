// written by char/verilog.py from yq_hv_tt_3p3V_25C.lib; do not edit
`timescale 1ns/1ps
`celldefine
module yq_hv_nand3_1 (A, B, C, Y);
  input A;
  input B;
  input C;
  output Y;
  assign Y = ~(A & B & C);
  specify
    (A => Y) = (0.356, 0.165);
    (B => Y) = (0.336, 0.181);
    (C => Y) = (0.309, 0.190);
  endspecify
endmodule
`endcelldefine

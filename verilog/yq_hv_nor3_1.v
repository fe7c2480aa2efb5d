// written by char/verilog.py from yq_hv_tt_3p3V_25C.lib; do not edit
`timescale 1ns/1ps
`celldefine
module yq_hv_nor3_1 (A, B, C, Y);
  input A;
  input B;
  input C;
  output Y;
  assign Y = ~(A | B | C);
  specify
    (A => Y) = (0.267, 0.355);
    (B => Y) = (0.269, 0.323);
    (C => Y) = (0.272, 0.281);
  endspecify
endmodule
`endcelldefine

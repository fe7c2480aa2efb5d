// written by char/verilog.py from yq_hv_tt_3p3V_25C.lib; do not edit
`timescale 1ns/1ps
`celldefine
module yq_hv_inv_1 (A, Y);
  input A;
  output Y;
  assign Y = ~A;
  specify
    (A => Y) = (0.283, 0.243);
  endspecify
endmodule
`endcelldefine

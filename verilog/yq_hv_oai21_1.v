// written by char/verilog.py from yq_hv_tt_3p3V_25C.lib; do not edit
`timescale 1ns/1ps
`celldefine
module yq_hv_oai21_1 (A1, A2, B1, Y);
  input A1;
  input A2;
  input B1;
  output Y;
  assign Y = ~((A1 | A2) & B1);
  specify
    (A1 => Y) = (0.257, 0.245);
    (A2 => Y) = (0.283, 0.221);
    (B1 => Y) = (0.334, 0.220);
  endspecify
endmodule
`endcelldefine

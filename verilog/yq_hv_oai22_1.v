// written by char/verilog.py from yq_hv_tt_3p3V_25C.lib; do not edit
`timescale 1ns/1ps
`celldefine
module yq_hv_oai22_1 (A1, A2, B1, B2, Y);
  input A1;
  input A2;
  input B1;
  input B2;
  output Y;
  assign Y = ~((A1 | A2) & (B1 | B2));
  specify
    (A1 => Y) = (0.263, 0.274);
    (A2 => Y) = (0.289, 0.252);
    (B1 => Y) = (0.300, 0.259);
    (B2 => Y) = (0.328, 0.237);
  endspecify
endmodule
`endcelldefine

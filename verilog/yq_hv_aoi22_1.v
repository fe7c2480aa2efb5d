// written by char/verilog.py from yq_hv_tt_3p3V_25C.lib; do not edit
`timescale 1ns/1ps
`celldefine
module yq_hv_aoi22_1 (A1, A2, B1, B2, Y);
  input A1;
  input A2;
  input B1;
  input B2;
  output Y;
  assign Y = ~((A1 & A2) | (B1 & B2));
  specify
    (A1 => Y) = (0.309, 0.262);
    (A2 => Y) = (0.293, 0.288);
    (B1 => Y) = (0.317, 0.207);
    (B2 => Y) = (0.303, 0.232);
  endspecify
endmodule
`endcelldefine

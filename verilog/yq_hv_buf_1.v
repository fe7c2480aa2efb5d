// written by char/verilog.py from yq_hv_tt_3p3V_25C.lib; do not edit
`timescale 1ns/1ps
`celldefine
module yq_hv_buf_1 (A, X);
  input A;
  output X;
  assign X = A;
  specify
    (A => X) = (0.282, 0.302);
  endspecify
endmodule
`endcelldefine

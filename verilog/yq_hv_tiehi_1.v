// written by char/verilog.py from yq_hv_tt_3p3V_25C.lib; do not edit
`timescale 1ns/1ps
`celldefine
module yq_hv_tiehi_1 (L_HI);
  output L_HI;
  assign L_HI = 1'b1;
endmodule
`endcelldefine

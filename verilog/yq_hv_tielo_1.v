// written by char/verilog.py from yq_hv_tt_3p3V_25C.lib; do not edit
`timescale 1ns/1ps
`celldefine
module yq_hv_tielo_1 (L_LO);
  output L_LO;
  assign L_LO = 1'b0;
endmodule
`endcelldefine

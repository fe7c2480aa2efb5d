// written by cells/verilog.py from cells/yq_hv_inv_1.py; do not edit
`timescale 1ns/10ps
`celldefine
module yq_hv_inv_1 (A, Y);
  input A;
  output Y;
  assign Y = ~A;
endmodule
`endcelldefine

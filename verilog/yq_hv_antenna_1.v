// written by cells/verilog.py from cells/yq_hv_antenna_1.py; do not edit
`timescale 1ns/10ps
`celldefine
module yq_hv_antenna_1 (A);
  input A;
endmodule
`endcelldefine

// written by cells/verilog.py from cells/yq_hv_tap_1.py; do not edit
`timescale 1ns/10ps
`celldefine
module yq_hv_tap_1 ();
endmodule
`endcelldefine

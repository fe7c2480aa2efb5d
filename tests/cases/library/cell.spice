.subckt probe_inv A Y VDD VSS
.ends

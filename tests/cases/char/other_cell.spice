.subckt yq_hv_buf_1 A X VDD VSS
X0 X A VSS VSS sg13_hv_nmos w=0.3u l=0.45u
.ends

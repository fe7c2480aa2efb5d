* X = A, two stages of the reference inverter, each Wn 0.30 um and Wp = r Wn with r = 2.43
.subckt yq_hv_buf_1 A X VDD VSS
XN1 inner A VSS VSS sg13_hv_nmos w=0.30u l=0.45u ng=1 m=1
XP1 inner A VDD VDD sg13_hv_pmos w=0.73u l=0.45u ng=1 m=1
XN2 X inner VSS VSS sg13_hv_nmos w=0.30u l=0.45u ng=1 m=1
XP2 X inner VDD VDD sg13_hv_pmos w=0.73u l=0.45u ng=1 m=1
.ends

.subckt garbled A Y VDD VSS
XN Y A VSS VSS sg13_hv_nmos w=0.3x l=0.45u ng=1 m=1
XP Y A VDD VDD sg13_hv_pmos w=0.73u l=0.45u ng=1 m=1
.ends

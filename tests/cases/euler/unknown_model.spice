.subckt unknown_model A Y VDD VSS
XN Y A VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XP Y A VDD VDD sg13_hv_pmos w=0.73u l=0.45u ng=1 m=1
.ends

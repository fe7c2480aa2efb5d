* Y = !A, Wn 0.30 um and Wp = r Wn with r = 2.43
.subckt yq_hv_inv_1 A Y VDD VSS
XN Y A VSS VSS sg13_hv_nmos w=0.30u l=0.45u ng=1 m=1
XP Y A VDD VDD sg13_hv_pmos w=0.73u l=0.45u ng=1 m=1
.ends

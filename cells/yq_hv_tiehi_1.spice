* L_HI = 1, Wn 0.30 um and Wp 0.30 um, the least width
.subckt yq_hv_tiehi_1 L_HI VDD VSS
XN inner L_HI VSS VSS sg13_hv_nmos w=0.30u l=0.45u ng=1 m=1
XP L_HI inner VDD VDD sg13_hv_pmos w=0.30u l=0.45u ng=1 m=1
.ends

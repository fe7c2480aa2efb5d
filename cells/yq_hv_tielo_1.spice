* L_LO = 0, Wn 0.30 um and Wp 0.30 um, the least width
.subckt yq_hv_tielo_1 L_LO VDD VSS
XP inner L_LO VDD VDD sg13_hv_pmos w=0.30u l=0.45u ng=1 m=1
XN L_LO inner VSS VSS sg13_hv_nmos w=0.30u l=0.45u ng=1 m=1
.ends

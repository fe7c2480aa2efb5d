* two inverters on shared rails, which can share their supply contacts
.subckt shared A B Y Z VDD VSS
XN1 Y A VSS VSS sg13_hv_nmos w=0.30u l=0.45u ng=1 m=1
XP1 Y A VDD VDD sg13_hv_pmos w=0.73u l=0.45u ng=1 m=1
XN2 Z B VSS VSS sg13_hv_nmos w=0.30u l=0.45u ng=1 m=1
XP2 Z B VDD VDD sg13_hv_pmos w=0.73u l=0.45u ng=1 m=1
.ends
* the same two inverters on separate supplies, whose contacts cannot share a diffusion
.subckt separate A B Y Z VDD VSS VDDX VSSX
XN1 Y A VSS VSS sg13_hv_nmos w=0.30u l=0.45u ng=1 m=1
XP1 Y A VDD VDD sg13_hv_pmos w=0.73u l=0.45u ng=1 m=1
XN2 Z B VSSX VSSX sg13_hv_nmos w=0.30u l=0.45u ng=1 m=1
XP2 Z B VDDX VDDX sg13_hv_pmos w=0.73u l=0.45u ng=1 m=1
.ends

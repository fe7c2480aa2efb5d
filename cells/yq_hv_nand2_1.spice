* Y = !(A*B), series NMOS 2 Wn = 0.60 um and parallel PMOS r Wn = 0.73 um, with Wn 0.30 um and r = 2.43
.subckt yq_hv_nand2_1 A B Y VDD VSS
XNA Y A n1 VSS sg13_hv_nmos w=0.60u l=0.45u ng=1 m=1
XNB n1 B VSS VSS sg13_hv_nmos w=0.60u l=0.45u ng=1 m=1
XPA Y A VDD VDD sg13_hv_pmos w=0.73u l=0.45u ng=1 m=1
XPB Y B VDD VDD sg13_hv_pmos w=0.73u l=0.45u ng=1 m=1
.ends

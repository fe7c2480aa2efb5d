* Y = !(A*B*C), series NMOS 3 Wn = 0.90 um and parallel PMOS r Wn = 0.73 um, with Wn 0.30 um and r = 2.43
.subckt yq_hv_nand3_1 A B C Y VDD VSS
XNC Y C n2 VSS sg13_hv_nmos w=0.90u l=0.45u ng=1 m=1
XNB n2 B n1 VSS sg13_hv_nmos w=0.90u l=0.45u ng=1 m=1
XNA n1 A VSS VSS sg13_hv_nmos w=0.90u l=0.45u ng=1 m=1
XPA Y A VDD VDD sg13_hv_pmos w=0.73u l=0.45u ng=1 m=1
XPB Y B VDD VDD sg13_hv_pmos w=0.73u l=0.45u ng=1 m=1
XPC Y C VDD VDD sg13_hv_pmos w=0.73u l=0.45u ng=1 m=1
.ends

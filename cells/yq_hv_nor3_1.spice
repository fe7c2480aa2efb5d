* Y = !(A+B+C), parallel NMOS Wn = 0.30 um and series PMOS 3 r Wn = 2.19 um, with Wn 0.30 um and r = 2.43
.subckt yq_hv_nor3_1 A B C Y VDD VSS
XNA Y A VSS VSS sg13_hv_nmos w=0.30u l=0.45u ng=1 m=1
XNB Y B VSS VSS sg13_hv_nmos w=0.30u l=0.45u ng=1 m=1
XNC Y C VSS VSS sg13_hv_nmos w=0.30u l=0.45u ng=1 m=1
XPA p1 A VDD VDD sg13_hv_pmos w=2.19u l=0.45u ng=1 m=1
XPB p2 B p1 VDD sg13_hv_pmos w=2.19u l=0.45u ng=1 m=1
XPC Y C p2 VDD sg13_hv_pmos w=2.19u l=0.45u ng=1 m=1
.ends

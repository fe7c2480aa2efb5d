* Y = !((A1*A2)+(B1*B2)), NMOS in stacks of two at 2 Wn = 0.60 um and PMOS in stacks of two at 2 r Wn = 1.46 um, with Wn 0.30 um and r = 2.43
.subckt yq_hv_aoi22_1 A1 A2 B1 B2 Y VDD VSS
XNA1 n1 A1 VSS VSS sg13_hv_nmos w=0.60u l=0.45u ng=1 m=1
XNA2 Y A2 n1 VSS sg13_hv_nmos w=0.60u l=0.45u ng=1 m=1
XNB1 n2 B1 VSS VSS sg13_hv_nmos w=0.60u l=0.45u ng=1 m=1
XNB2 Y B2 n2 VSS sg13_hv_nmos w=0.60u l=0.45u ng=1 m=1
XPA1 p1 A1 VDD VDD sg13_hv_pmos w=1.46u l=0.45u ng=1 m=1
XPA2 p1 A2 VDD VDD sg13_hv_pmos w=1.46u l=0.45u ng=1 m=1
XPB1 Y B1 p1 VDD sg13_hv_pmos w=1.46u l=0.45u ng=1 m=1
XPB2 Y B2 p1 VDD sg13_hv_pmos w=1.46u l=0.45u ng=1 m=1
.ends

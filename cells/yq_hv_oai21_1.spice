* Y = !((A1+A2)*B1), parallel NMOS A1 A2 in series with NMOS B1, each 2 Wn = 0.60 um, and series PMOS A1 A2 2 r Wn = 1.46 um beside PMOS B1 r Wn = 0.73 um, with Wn 0.30 um and r = 2.43
.subckt yq_hv_oai21_1 A1 A2 B1 Y VDD VSS
XNA1 Y A1 n1 VSS sg13_hv_nmos w=0.60u l=0.45u ng=1 m=1
XNA2 Y A2 n1 VSS sg13_hv_nmos w=0.60u l=0.45u ng=1 m=1
XNB1 n1 B1 VSS VSS sg13_hv_nmos w=0.60u l=0.45u ng=1 m=1
XPA1 p1 A1 VDD VDD sg13_hv_pmos w=1.46u l=0.45u ng=1 m=1
XPA2 Y A2 p1 VDD sg13_hv_pmos w=1.46u l=0.45u ng=1 m=1
XPB1 Y B1 VDD VDD sg13_hv_pmos w=0.73u l=0.45u ng=1 m=1
.ends

* Y = !(A*B), each device one finger
.subckt whole A B Y VDD VSS
XNA Y A n1 VSS sg13_hv_nmos w=0.60u l=0.45u ng=1 m=1
XNB n1 B VSS VSS sg13_hv_nmos w=0.60u l=0.45u ng=1 m=1
XPA Y A VDD VDD sg13_hv_pmos w=0.73u l=0.45u ng=1 m=1
XPB Y B VDD VDD sg13_hv_pmos w=0.73u l=0.45u ng=1 m=1
.ends
* the same gate with the PMOS of A written as two parallel fingers of half width
.subckt split A B Y VDD VSS
XNA Y A n1 VSS sg13_hv_nmos w=0.60u l=0.45u ng=1 m=1
XNB n1 B VSS VSS sg13_hv_nmos w=0.60u l=0.45u ng=1 m=1
XPA1 Y A VDD VDD sg13_hv_pmos w=0.365u l=0.45u ng=1 m=1
XPA2 VDD A Y VDD sg13_hv_pmos w=0.365u l=0.45u ng=1 m=1
XPB Y B VDD VDD sg13_hv_pmos w=0.73u l=0.45u ng=1 m=1
.ends

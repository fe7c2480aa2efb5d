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
* Y = !(A+B+C), every device of two fingers, as the kit writes its nor3_2
.subckt nor3_fingers A B C Y VDD VSS
XNA Y A VSS VSS sg13_hv_nmos w=0.60u l=0.45u ng=2 m=1
XNB Y B VSS VSS sg13_hv_nmos w=0.60u l=0.45u ng=2 m=1
XNC Y C VSS VSS sg13_hv_nmos w=0.60u l=0.45u ng=2 m=1
XPA p1 A VDD VDD sg13_hv_pmos w=4.38u l=0.45u ng=2 m=1
XPB p2 B p1 VDD sg13_hv_pmos w=4.38u l=0.45u ng=2 m=1
XPC Y C p2 VDD sg13_hv_pmos w=4.38u l=0.45u ng=2 m=1
.ends

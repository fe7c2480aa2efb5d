* Y = !(A*B*C*D), NMOS in two series chains of four at 4 Wn / 2 = 0.60 um and PMOS in two parallel fingers for each input at r Wn / 2 = 0.365 um, with Wn 0.30 um and r = 2.43
* both NMOS chains are written as drawn, A B C D from VSS to Y and D C B A from Y to VSS
.subckt yq_hv_nand4_1 A B C D Y VDD VSS
XNA1 n1 A VSS VSS sg13_hv_nmos w=0.60u l=0.45u ng=1 m=1
XNB1 n2 B n1 VSS sg13_hv_nmos w=0.60u l=0.45u ng=1 m=1
XNC1 n3 C n2 VSS sg13_hv_nmos w=0.60u l=0.45u ng=1 m=1
XND1 Y D n3 VSS sg13_hv_nmos w=0.60u l=0.45u ng=1 m=1
XND2 Y D n6 VSS sg13_hv_nmos w=0.60u l=0.45u ng=1 m=1
XNC2 n6 C n5 VSS sg13_hv_nmos w=0.60u l=0.45u ng=1 m=1
XNB2 n5 B n4 VSS sg13_hv_nmos w=0.60u l=0.45u ng=1 m=1
XNA2 n4 A VSS VSS sg13_hv_nmos w=0.60u l=0.45u ng=1 m=1
XPA1 Y A VDD VDD sg13_hv_pmos w=0.365u l=0.45u ng=1 m=1
XPB1 Y B VDD VDD sg13_hv_pmos w=0.365u l=0.45u ng=1 m=1
XPC1 Y C VDD VDD sg13_hv_pmos w=0.365u l=0.45u ng=1 m=1
XPD1 Y D VDD VDD sg13_hv_pmos w=0.365u l=0.45u ng=1 m=1
XPD2 Y D VDD VDD sg13_hv_pmos w=0.365u l=0.45u ng=1 m=1
XPC2 Y C VDD VDD sg13_hv_pmos w=0.365u l=0.45u ng=1 m=1
XPB2 Y B VDD VDD sg13_hv_pmos w=0.365u l=0.45u ng=1 m=1
XPA2 Y A VDD VDD sg13_hv_pmos w=0.365u l=0.45u ng=1 m=1
.ends

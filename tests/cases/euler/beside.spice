* an inverter of two fingers from A to Y beside a transmission gate from D to Q
.subckt tgate A D Q S SB Y VDD VSS
XNI Y A VSS VSS sg13_hv_nmos w=0.60u l=0.45u ng=2 m=1
XPI Y A VDD VDD sg13_hv_pmos w=1.46u l=0.45u ng=2 m=1
XNT D S Q VSS sg13_hv_nmos w=0.30u l=0.45u ng=1 m=1
XPT D SB Q VDD sg13_hv_pmos w=0.73u l=0.45u ng=1 m=1
.ends
* an inverter from A to Y beside an inverter from B to Z clocked by EN and ENB
.subckt clocked A B EN ENB Y Z VDD VSS
XNI Y A VSS VSS sg13_hv_nmos w=0.30u l=0.45u ng=1 m=1
XPI Y A VDD VDD sg13_hv_pmos w=0.73u l=0.45u ng=1 m=1
XNB Z B n1 VSS sg13_hv_nmos w=0.60u l=0.45u ng=1 m=1
XNE n1 EN VSS VSS sg13_hv_nmos w=0.60u l=0.45u ng=1 m=1
XPB Z B p1 VDD sg13_hv_pmos w=1.46u l=0.45u ng=1 m=1
XPE p1 ENB VDD VDD sg13_hv_pmos w=1.46u l=0.45u ng=1 m=1
.ends
* the same clocked inverter beside two inverters, from A to Y and from C to W
.subckt pair A B C EN ENB W Y Z VDD VSS
XNI Y A VSS VSS sg13_hv_nmos w=0.30u l=0.45u ng=1 m=1
XPI Y A VDD VDD sg13_hv_pmos w=0.73u l=0.45u ng=1 m=1
XNC W C VSS VSS sg13_hv_nmos w=0.30u l=0.45u ng=1 m=1
XPC W C VDD VDD sg13_hv_pmos w=0.73u l=0.45u ng=1 m=1
XNB Z B n1 VSS sg13_hv_nmos w=0.60u l=0.45u ng=1 m=1
XNE n1 EN VSS VSS sg13_hv_nmos w=0.60u l=0.45u ng=1 m=1
XPB Z B p1 VDD sg13_hv_pmos w=1.46u l=0.45u ng=1 m=1
XPE p1 ENB VDD VDD sg13_hv_pmos w=1.46u l=0.45u ng=1 m=1
.ends
* three inverters, from A to Y, B to Z and C to W, beside a transmission gate from D to Q
.subckt three A B C D Q S SB W Y Z VDD VSS
XNA Y A VSS VSS sg13_hv_nmos w=0.30u l=0.45u ng=1 m=1
XPA Y A VDD VDD sg13_hv_pmos w=0.73u l=0.45u ng=1 m=1
XNB Z B VSS VSS sg13_hv_nmos w=0.30u l=0.45u ng=1 m=1
XPB Z B VDD VDD sg13_hv_pmos w=0.73u l=0.45u ng=1 m=1
XNC W C VSS VSS sg13_hv_nmos w=0.30u l=0.45u ng=1 m=1
XPC W C VDD VDD sg13_hv_pmos w=0.73u l=0.45u ng=1 m=1
XNT D S Q VSS sg13_hv_nmos w=0.30u l=0.45u ng=1 m=1
XPT D SB Q VDD sg13_hv_pmos w=0.73u l=0.45u ng=1 m=1
.ends
* three inverters, from A to Y, B to Z and C to W, a transmission gate from D to Q, and two inverters,
* from E to U and F to V
.subckt five A B C D E F Q S SB U V W Y Z VDD VSS
XNA Y A VSS VSS sg13_hv_nmos w=0.30u l=0.45u ng=1 m=1
XPA Y A VDD VDD sg13_hv_pmos w=0.73u l=0.45u ng=1 m=1
XNB Z B VSS VSS sg13_hv_nmos w=0.30u l=0.45u ng=1 m=1
XPB Z B VDD VDD sg13_hv_pmos w=0.73u l=0.45u ng=1 m=1
XNC W C VSS VSS sg13_hv_nmos w=0.30u l=0.45u ng=1 m=1
XPC W C VDD VDD sg13_hv_pmos w=0.73u l=0.45u ng=1 m=1
XNT D S Q VSS sg13_hv_nmos w=0.30u l=0.45u ng=1 m=1
XPT D SB Q VDD sg13_hv_pmos w=0.73u l=0.45u ng=1 m=1
XNE U E VSS VSS sg13_hv_nmos w=0.30u l=0.45u ng=1 m=1
XPE U E VDD VDD sg13_hv_pmos w=0.73u l=0.45u ng=1 m=1
XNF V F VSS VSS sg13_hv_nmos w=0.30u l=0.45u ng=1 m=1
XPF V F VDD VDD sg13_hv_pmos w=0.73u l=0.45u ng=1 m=1
.ends

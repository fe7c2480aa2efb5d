* Y = !(A*B + C*D*E), the worked case of the Euler-path reference
.subckt aoi_ab_cde A B C D E Y VDD VSS
XNA Y A n1 VSS sg13_hv_nmos w=0.60u l=0.45u ng=1 m=1
XNB n1 B VSS VSS sg13_hv_nmos w=0.60u l=0.45u ng=1 m=1
XNC Y C n2 VSS sg13_hv_nmos w=0.90u l=0.45u ng=1 m=1
XND n2 D n3 VSS sg13_hv_nmos w=0.90u l=0.45u ng=1 m=1
XNE n3 E VSS VSS sg13_hv_nmos w=0.90u l=0.45u ng=1 m=1
XPA p1 A VDD VDD sg13_hv_pmos w=1.46u l=0.45u ng=1 m=1
XPB p1 B VDD VDD sg13_hv_pmos w=1.46u l=0.45u ng=1 m=1
XPC Y C p1 VDD sg13_hv_pmos w=1.46u l=0.45u ng=1 m=1
XPD Y D p1 VDD sg13_hv_pmos w=1.46u l=0.45u ng=1 m=1
XPE Y E p1 VDD sg13_hv_pmos w=1.46u l=0.45u ng=1 m=1
.ends

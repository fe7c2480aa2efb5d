* a cell with no device, like a tap or a fill
.subckt empty VDD VSS
.ends
* a transmission gate from D to Q beside an inverter from G to GB, which drives its PMOS
.subckt pass D G Q VDD VSS
XNT D G Q VSS sg13_hv_nmos w=0.30u l=0.45u ng=1 m=1
XPT D GB Q VDD sg13_hv_pmos w=0.73u l=0.45u ng=1 m=1
XNI GB G VSS VSS sg13_hv_nmos w=0.30u l=0.45u ng=1 m=1
XPI GB G VDD VDD sg13_hv_pmos w=0.73u l=0.45u ng=1 m=1
.ends

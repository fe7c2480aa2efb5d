* a buffer written as two instances of an inverter subcircuit
.subckt inverter A Y VDD VSS
XN Y A VSS VSS sg13_hv_nmos w=0.30u l=0.45u ng=1 m=1
XP Y A VDD VDD sg13_hv_pmos w=0.73u l=0.45u ng=1 m=1
.ends
.subckt buffer A X VDD VSS
X1 A inner VDD VSS inverter
X2 inner X VDD VSS inverter
.ends

* two cells that the test's GDS draws, and one that it does not
.subckt probe_inv A Y VDD VSS
MN Y A VSS VSS sg13_hv_nmos w=0.74u l=0.45u
MP Y A VDD VDD sg13_hv_pmos w=1.12u l=0.45u
.ends probe_inv
.subckt probe_nand2 A B Y VDD VSS
MN1 Y A mid VSS sg13_hv_nmos w=0.74u l=0.45u
MN2 mid B VSS VSS sg13_hv_nmos w=0.74u l=0.45u
MP1 Y A VDD VDD sg13_hv_pmos w=1.12u l=0.45u
MP2 Y B VDD VDD sg13_hv_pmos w=1.12u l=0.45u
.ends probe_nand2
.subckt probe_antenna A VDD VSS
XD1 VSS A dantenna w=0.78u l=0.78u
DD2 A VDD dpantenna w=1.05u l=1.34u
.ends probe_antenna

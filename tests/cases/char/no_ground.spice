.subckt yq_hv_inv_1 A Y VDD
X0 Y A VDD VDD sg13_hv_pmos w=0.6u l=0.45u
.ends

* an inverter whose PMOS source and drain differ, so that a swap shows
.subckt yq_hv_inv_1 A Y VDD VSS
X0 Y A VSS VSS sg13_hv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.45u pre_layout=0
X1 Y A VDD VDD sg13_hv_pmos ad=0.204p pd=1.88u as=0.12p ps=1.6u w=0.6u l=0.45u pre_layout=0
Cw0 A VSS 2e-16
Cw1 A Y 1e-16
Cw2 VDD Y 1.5e-16
.ends yq_hv_inv_1

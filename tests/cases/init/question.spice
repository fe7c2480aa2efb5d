* one transistor model and one two-node device whose names give no type
.subckt probe_inv A Y VDD VSS
MN Y A VSS VSS nokit w=0.74u l=0.45u
MP Y A VDD VDD sg13_hv_pmos w=1.12u l=0.45u
XC VSS A nokit_clamp w=0.78u l=0.78u
.ends probe_inv

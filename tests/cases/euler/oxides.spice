* buffers of two inverters on one pair of supplies, with thick- and thin-oxide devices in either order,
* in one row only, and in one oxide
.subckt thick_first A Y VDD VSS
XN1 mid A VSS VSS sg13_hv_nmos w=0.30u l=0.45u ng=1 m=1
XP1 mid A VDD VDD sg13_hv_pmos w=0.73u l=0.45u ng=1 m=1
XN2 Y mid VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XP2 Y mid VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ends
.subckt thin_first A Y VDD VSS
XN1 mid A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XP1 mid A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XN2 Y mid VSS VSS sg13_hv_nmos w=0.30u l=0.45u ng=1 m=1
XP2 Y mid VDD VDD sg13_hv_pmos w=0.73u l=0.45u ng=1 m=1
.ends
.subckt thick_pmos A Y VDD VSS
XN1 mid A VSS VSS sg13_hv_nmos w=0.30u l=0.45u ng=1 m=1
XP1 mid A VDD VDD sg13_hv_pmos w=0.73u l=0.45u ng=1 m=1
XN2 Y mid VSS VSS sg13_hv_nmos w=0.30u l=0.45u ng=1 m=1
XP2 Y mid VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ends
.subckt one_oxide A Y VDD VSS
XN1 mid A VSS VSS sg13_hv_nmos w=0.30u l=0.45u ng=1 m=1
XP1 mid A VDD VDD sg13_hv_pmos w=0.73u l=0.45u ng=1 m=1
XN2 Y mid VSS VSS sg13_hv_nmos w=0.30u l=0.45u ng=1 m=1
XP2 Y mid VDD VDD sg13_hv_pmos w=0.73u l=0.45u ng=1 m=1
.ends

* an N+ antenna diode from A to the substrate, 0.41 by 0.515 um
.subckt yq_hv_antenna_1 A VDD VSS
XD VSS A dantenna w=0.41u l=0.515u m=1
.ends

* an N+ antenna diode from A to the substrate, 0.415 by 0.515 um
.subckt yq_hv_antenna_1 A VDD VSS
XD VSS A dantenna w=0.415u l=0.515u m=1
.ends

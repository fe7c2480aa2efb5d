* carries NWell, pSD and ThickGateOx across a gap; no device
.subckt yq_hv_fill_8 VDD VSS
.ends

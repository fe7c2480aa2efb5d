* carries NWell, pSD and ThickGateOx across a gap; no device
.subckt yq_hv_fill_4 VDD VSS
.ends

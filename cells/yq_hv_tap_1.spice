* ties the NWell to VDD and the substrate to VSS; no device
.subckt yq_hv_tap_1 VDD VSS
.ends

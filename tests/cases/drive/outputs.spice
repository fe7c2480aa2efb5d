* the drawn cells of tests/drawing.py, each an sg13_hv inverter shape with its gates on its own nets
* an inverter from A to Y
.subckt inverter A Y VDD VSS
XN Y A VSS VSS sg13_hv_nmos w=0.30u l=0.45u ng=1 m=1
XP Y A VDD VDD sg13_hv_pmos w=0.73u l=0.45u ng=1 m=1
.ends
* a tie-high, both gates on VSS
.subckt tie_high L_HI VDD VSS
XN L_HI VSS VSS VSS sg13_hv_nmos w=0.30u l=0.45u ng=1 m=1
XP L_HI VSS VDD VDD sg13_hv_pmos w=0.73u l=0.45u ng=1 m=1
.ends
* a tie-low, both gates on VDD
.subckt tie_low L_LO VDD VSS
XN L_LO VDD VSS VSS sg13_hv_nmos w=0.30u l=0.45u ng=1 m=1
XP L_LO VDD VDD VDD sg13_hv_pmos w=0.73u l=0.45u ng=1 m=1
.ends
* the NMOS gate on A and the PMOS gate on VSS, a pull-up on in every state against a switched pull-down
.subckt pull_up_on A Y VDD VSS
XN Y A VSS VSS sg13_hv_nmos w=0.30u l=0.45u ng=1 m=1
XP Y VSS VDD VDD sg13_hv_pmos w=0.73u l=0.45u ng=1 m=1
.ends
* the NMOS gate on VSS and the PMOS gate on A, so that Y floats while A is high
.subckt pull_down_off A Y VDD VSS
XN Y VSS VSS VSS sg13_hv_nmos w=0.30u l=0.45u ng=1 m=1
XP Y A VDD VDD sg13_hv_pmos w=0.73u l=0.45u ng=1 m=1
.ends
* the inverter again, drawn with its output cut off the NMOS drain
.subckt no_pull_down A Y VDD VSS
XN Y A VSS VSS sg13_hv_nmos w=0.30u l=0.45u ng=1 m=1
XP Y A VDD VDD sg13_hv_pmos w=0.73u l=0.45u ng=1 m=1
.ends
* the inverter again, drawn with its output cut off the PMOS drain
.subckt no_pull_up A Y VDD VSS
XN Y A VSS VSS sg13_hv_nmos w=0.30u l=0.45u ng=1 m=1
XP Y A VDD VDD sg13_hv_pmos w=0.73u l=0.45u ng=1 m=1
.ends
* the inverter again, drawn with its output labelled on Metal2 over a Via1 to its Metal1
.subckt metal2_output A Y VDD VSS
XN Y A VSS VSS sg13_hv_nmos w=0.30u l=0.45u ng=1 m=1
XP Y A VDD VDD sg13_hv_pmos w=0.73u l=0.45u ng=1 m=1
.ends
* the inverter again, drawn with its output's label on a Metal2 strap that no Via1 joins to its Metal1
.subckt metal2_apart A Y VDD VSS
XN Y A VSS VSS sg13_hv_nmos w=0.30u l=0.45u ng=1 m=1
XP Y A VDD VDD sg13_hv_pmos w=0.73u l=0.45u ng=1 m=1
.ends
* the inverter drawn with an NMOS of 0.29 um and a PMOS of 0.72 um, the NMOS further under the reference
.subckt narrow_down A Y VDD VSS
XN Y A VSS VSS sg13_hv_nmos w=0.29u l=0.45u ng=1 m=1
XP Y A VDD VDD sg13_hv_pmos w=0.72u l=0.45u ng=1 m=1
.ends
* the inverter drawn with an NMOS of 0.295 um and a PMOS of 0.70 um, the PMOS further under the reference
.subckt narrow_up A Y VDD VSS
XN Y A VSS VSS sg13_hv_nmos w=0.295u l=0.45u ng=1 m=1
XP Y A VDD VDD sg13_hv_pmos w=0.70u l=0.45u ng=1 m=1
.ends

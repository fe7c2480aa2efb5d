* a .SUBCKT card that gives one parameter twice with the same value, on continuation lines
.SUBCKT inverter a y vdd vss
+ b=0
+ b=0
MN0 y a vss sub! sg13_hv_nmos m=1 w=300n l=450n ng=1
MP0 y a vdd vdd sg13_hv_pmos m=1 w=730n l=450n ng=1
.ENDS

* a bare .PARAM card before the subcircuits, as the kit's I/O CDL writes one
.PARAM

.SUBCKT inverter a y vdd vss
*.PININFO a:I y:O vdd:B vss:B
MN0 y a vss sub! sg13_hv_nmos m=1 w=300n l=450n ng=1
MP0 y a vdd vdd sg13_hv_pmos m=1 w=730n l=450n ng=1
.ENDS

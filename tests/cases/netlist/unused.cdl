* a judged inverter beside a subcircuit with a garbled width, which only the wrapper instantiates
.SUBCKT inverter a y vdd vss
MN0 y a vss sub! sg13_hv_nmos m=1 w=300n l=450n ng=1
MP0 y a vdd vdd sg13_hv_pmos m=1 w=730n l=450n ng=1
.ENDS
.SUBCKT garbled a y vdd vss
MN0 y a vss sub! sg13_hv_nmos m=1 w=0.3x l=450n ng=1
MP0 y a vdd vdd sg13_hv_pmos m=1 w=730n l=450n ng=1
.ENDS
.SUBCKT wrapper a y vdd vss
XI0 a y vdd vss / garbled
.ENDS

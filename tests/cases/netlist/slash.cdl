* instance cards that put / before their model: a substrate tap, and an inverter with the / apart
* and with the / on the name
.SUBCKT inverter a y vdd vss
MN0 y a vss sub! sg13_hv_nmos m=1 w=300n l=450n ng=1
MP0 y a vdd vdd sg13_hv_pmos m=1 w=730n l=450n ng=1
XR0 vss sub! / ptap1 r=258.978 A=624.1f Perim=3.16u w=790n l=790n
.ENDS
.SUBCKT buffer a y vdd vss
XI0 a middle vdd vss / inverter
XI1 middle y vdd vss /inverter
.ENDS

* resistors whose substrate node and model are CDL fields, one card continued on a second line
* and one with no value
.SUBCKT divider top middle bottom
RR0 top middle 5.239K $SUB=sub! $[res_rppd] m=1 l=20u w=1u ps=180n trise=0.0
+ b=0
RR1 middle bottom $SUB=sub! $[res_rppd] m=1 l=3.54u w=500n ps=180n trise=0.0 b=0
.ENDS

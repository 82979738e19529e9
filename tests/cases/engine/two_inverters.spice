* Two inverters that share no signal, for the top level of a cell in two stages: with no crossing
* net, each pair of stage widths is one assignment
.subckt TWO_INVERTERS A B Y Z VDD VSS
MN1 Y A VSS VSS nmos w=1
MP1 Y A VDD VDD pmos w=1
MN2 Z B VSS VSS nmos w=1
MP2 Z B VDD VDD pmos w=1
.ends

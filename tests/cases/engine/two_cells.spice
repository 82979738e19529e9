* two cells in one netlist
.subckt TWO_A A Y VDD VSS
MN Y A VSS VSS nmos w=1
MP Y A VDD VDD pmos w=1
.ends
.subckt TWO_B A Y VDD VSS
MN Y A VSS VSS nmos w=1
MP Y A VDD VDD pmos w=1
.ends

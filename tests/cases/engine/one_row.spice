* a single NMOS: the PMOS row is empty
.subckt ONE_ROW A Y VDD VSS
MN Y A VSS VSS nmos w=1
.ends

* a pull-down to Y and a PMOS pair that ends on an inner net, so Y has no path to VDD
.subckt NO_PULLUP A B Y VDD VSS
MN Y A VSS VSS nmos w=1
MP1 n1 A VDD VDD pmos w=1
MP2 n1 B VDD VDD pmos w=1
.ends

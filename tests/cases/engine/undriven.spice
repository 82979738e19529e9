* an inner net n1 that only gates reach, so nothing drives it
.subckt UNDRIVEN A Y VDD VSS
MN1 Y n1 VSS VSS nmos w=1
MP1 Y n1 VDD VDD pmos w=1
MN2 Y A VSS VSS nmos w=1
.ends

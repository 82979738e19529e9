* A buffer, INV into INV, to solve flat and in two stages (MN1 MP1 | MN2 MP2)
.subckt BUF_STAGED A X VDD VSS
MN1 Y A VSS VSS nmos w=1
MP1 Y A VDD VDD pmos w=1
MN2 X Y VSS VSS nmos w=1
MP2 X Y VDD VDD pmos w=1
.ends

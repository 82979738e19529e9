* An AND2, NAND2 into INV, to solve flat and in two stages (MN1 MN2 MP1 MP2 | MN3 MP3)
.subckt AND2_STAGED A B X VDD VSS
MN1 Y A n1 VSS nmos w=1
MN2 n1 B VSS VSS nmos w=1
MP1 Y A VDD VDD pmos w=1
MP2 Y B VDD VDD pmos w=1
MN3 X Y VSS VSS nmos w=1
MP3 X Y VDD VDD pmos w=1
.ends

* NAND2_X1: Y = !(A & B)
.subckt NAND2_X1 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MN1 Y A n1 VSS nmos w=1
MN2 n1 B VSS VSS nmos w=1
MP1 Y A VDD VDD pmos w=1
MP2 Y B VDD VDD pmos w=1
.ends

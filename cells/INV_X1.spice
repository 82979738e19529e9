* INV_X1: Y = !A
.subckt INV_X1 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN Y A VSS VSS nmos w=1
MP Y A VDD VDD pmos w=1
.ends

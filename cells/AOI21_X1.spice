* AOI21_X1: Y = !((A1 & A2) | B1)
* B1's PMOS sits at VDD and the A pair at Y. With the pair at VDD instead, no placement routes
* at 7 sites.
.subckt AOI21_X1 A1 A2 B1 Y VDD VSS
*.PININFO A1:I A2:I B1:I Y:O VDD:B VSS:B
MN1 Y A1 n1 VSS nmos w=1
MN2 n1 A2 VSS VSS nmos w=1
MN3 Y B1 VSS VSS nmos w=1
MP1 Y A1 n2 VDD pmos w=1
MP2 Y A2 n2 VDD pmos w=1
MP3 n2 B1 VDD VDD pmos w=1
.ends

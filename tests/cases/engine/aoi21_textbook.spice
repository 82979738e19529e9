* AOI21 with B1's PMOS between Y and the parallel pair, a test input; AOI21_X1 puts it at VDD
.subckt AOI21_TEXTBOOK A1 A2 B1 Y VDD VSS
MN1 Y A1 n1 VSS nmos w=1
MN2 n1 A2 VSS VSS nmos w=1
MN3 Y B1 VSS VSS nmos w=1
MP1 n2 A1 VDD VDD pmos w=1
MP2 n2 A2 VDD VDD pmos w=1
MP3 Y B1 n2 VDD pmos w=1
.ends

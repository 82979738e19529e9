* X = A.B + C.D as NAND2 into NAND2: the first stage holds the two input NAND2s, 8 fingers, the most
* a stage may hold, with seam terminals for Y1 and Y2; it measures the cap on a stage with seams
.subckt CAP8_STAGED A B C D X VDD VSS
MN1 Y1 A n1 VSS nmos w=1
MN2 n1 B VSS VSS nmos w=1
MP1 Y1 A VDD VDD pmos w=1
MP2 Y1 B VDD VDD pmos w=1
MN3 Y2 C n2 VSS nmos w=1
MN4 n2 D VSS VSS nmos w=1
MP3 Y2 C VDD VDD pmos w=1
MP4 Y2 D VDD VDD pmos w=1
MN5 X Y1 n3 VSS nmos w=1
MN6 n3 Y2 VSS VSS nmos w=1
MP5 X Y1 VDD VDD pmos w=1
MP6 X Y2 VDD VDD pmos w=1
.ends

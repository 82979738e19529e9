* A NAND2, an inverter and a NAND2 in three stages. S gates both NAND2s and n1 runs from the first
* to the second, so both cross every seam: S on a Metal2 trunk, n1 on Metal1 past the inverter
.subckt TRUNK3_STAGED A B S X Y VDD VSS
MN1 n1 A m1 VSS nmos w=1
MN2 m1 S VSS VSS nmos w=1
MP1 n1 A VDD VDD pmos w=1
MP2 n1 S VDD VDD pmos w=1
MN3 X B VSS VSS nmos w=1
MP3 X B VDD VDD pmos w=1
MN4 Y n1 m2 VSS nmos w=1
MN5 m2 S VSS VSS nmos w=1
MP4 Y n1 VDD VDD pmos w=1
MP5 Y S VDD VDD pmos w=1
.ends
